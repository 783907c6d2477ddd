# div: cell 1 skipped a toggle (FB periods 3, 8, 3, 8 at N = 8)

What failed: first cut of spice/div.sp, tt, 4 GHz CMOS clock, N = 8..16 (scratch deck, run
2026-12-20). Every N except 13 and 15 gave alternating wrong FB periods (N = 8: 3, 8, 3, 8).

Cause: in the stage-1 gate of the cell-1 A flip-flop (X = not(notA1 or (M1 and N0))) the
M1 device sat next to X with the static N0 device below it. With N0 = 0 and notA1 falling
just after the clock edge, X floats low while CK = 1; M1 rising at the same edge couples
through the gate-drain capacitance of the M1 device and lifted X to 0.3 V. Stage 2 evaluates
during all of CK = 1, so Y drooped and the output was rewritten: one toggle lost.

Fix: order every series stack so that the static input (program bit, N4) or the rarely
switching one sits next to X and the input that switches at the clock edge is at the rail
end, where it only moves an inner node (div_ff_aoi: X - c - b - VSS with c static; div_ff_oai:
X - (b | c) - a - VSS with a the own state). After the fix every N divides correctly at
1.36 and 6.6 GHz through obuf (bench/div.py with DIV_FEXT=1.5,6.0, tt).

# flow: attempt 3 at row drc, a supply grid the deck accepts and the router's layers

What was tried, after attempts 1 and 2 (the notes "flow: attempt 1 at row drc" and "flow: attempt
2 at row drc"), all on 2026-12-22:
- The grid. Five grids through pdngen on the floorplan of flow-0, streamed and run through the
  deck alone (scratch, build/pdntest): the platform's (V2.M3.AUX.2 1, V4.M5.AUX.2 2, V5.M6.AUX.2 2);
  with `-cut_pitch {0.096 0.096}` and M6 (V5.M6.AUX.2 2 left); 24 nm M5 stripes, VDD and VSS 72 nm
  or 516 nm apart (V3.M4.AUX.2: pdngen's M4 area patch at each stack is 46 nm tall over a 24 nm
  V3); M3 stripes of 18 nm, one V2 at each rail crossing (no marker). At a pair each 1.08 um
  detailed placement failed (DPL-0036: no site for the 279 DFFASRHQNx1, 10 FAx1, 2 XNOR2x1 and
  a NAND3x2, the cells with M2 of their own; the platform's grid with the same cells placed), so
  flow/pdn.tcl has a pair each 5.4 um, as the platform's M5, on M3 tracks, pins on M3.
- The router's V1 spacing: a technology LEF with 30 nm between V1 of different nets (the deck's
  V1.S.1..S.4), 18 nm within one net. Detailed routing's first pass ended with 5848 violations,
  5335 of them V1 cut spacing (flow bench on a copy, 1 core; 1301 at 30 % of that pass before),
  against 16 with the platform's LEF: both runs were stopped and the LEF dropped.
- M4: signal and clock routing on M2 and M3 only (MIN/MAX_ROUTING_LAYER, MIN_CLK_ROUTING_LAYER,
  IO pins on M2 and M3), first with the synchronous-reset RTL of attempt 2.
- The pin markers that remain: DONT_USE NAND2x1 and OAI22x1 and no half-adder map (HAxp5).

Runs: `signoff sim signoff/godwit.toml flow --corner tt --out build/signoff/flow-NAME`, each on a
copy of the worktree, FLOW_CORES=1:

| figure | r3a | r3b | r4a | r4b | r4c |
|---|---|---|---|---|---|
| RTL | as committed | attempt 2 | as committed | as committed | attempt 2 |
| routing layers | M2-M7 | M2-M3 | M2-M3 | M2-M3 | M2-M3 |
| more dont-use | - | - | - | NAND2x1, OAI22x1, no HAxp5 | r4b's, DFFLQx4 |
| markers inside cells | 18 | 0 | 18 | 18 | 0 |
| V1.S.4 at the top level | 8 (NAND2x1 3, HAxp5 3, OAI22x1 2) | 33 (DFFLQx4 28, HAxp5 3, NAND2x1 2) | 5 (OAI22x1 2, NAND2x1 2, NAND3x1) | 2 (AOI22x1) | 33 (DFFLQNx1 31, NOR2x1, NAND3x1) |
| M4.S.5 | 6 | 0 | 0 | 0 | 0 |
| M1.S.2 / M1.S.6 at the top level | 0 / 0 | 0 / 0 | 1 (NAND3x1) / 0 | 5 (AOI211x1 3, NAND2x2, AO31x2) / 1 (AO31x2) | 1 (AOI211x1) / 0 |
| GATE.S.1 (abutment) | 0 | 11 (INVx1 beside DFFLQx4) | 0 | 0 | 0 |
| grid markers | 0 | 0 | 0 | 0 | 0 |
| drc_violations (router 0) | 32 | 44 | 24 | 26 | 34 |
| setup / hold slack (ps) | 226.49 / 25.17 | 227.14 / 23.44 | 219.82 / 24.24 | 186.80 / 23.91 | 186.25 / 23.78 |
| core area (um2) | 663.46 | 664.85 | 663.46 | 688.75 | 651.00 |
| cells: synthesis, placed | 2074, 2426 | 2105, 2458 | 2074, 2428 | 2126, 2481 | 2207, 2524 |
| bench wall (s) | 697 | 867 | 816 | 766 | 957 |

Landed: r4a's flow files (the dont-use list of attempt 1, flow/pdn.tcl, routing on M2 and M3),
drc 78 to 24 with setup and hold met; "The logic's flow: godwit_ctrl on asap7" tables its run.

Reading: the grid and the routing layers remove what they aim at: no via marker and no M4 marker
in r3b, r4a, r4b and r4c. What is left on the landed flow:
- 18 markers inside TIEHIx1 and DFFASRHQNx1, the kit's cells as drawn, there as long as the RTL's
  reset is asynchronous (attempt 2 removes them, but is not landed).
- 6 at pins (5 V1.S.4, 1 M1.S.2): the router's VIA12 placed by the technology LEF's 18 nm V1 and
  M1 spacing, where the deck asks 23..30 nm corner to corner between V1 (by M2 end cap, V1.S.2..S.4)
  and 25 nm beside an M1 edge over 36 nm (M1.S.2). More dont-use cells move these markers to other
  cells and cost timing and area (r4b: 26 markers, setup 186.80 ps, 688.75 um2), so the list stays
  at attempt 1's. The negative-edge flip-flops of the synchronous variant take 28..31 of them on
  their own pins (r3b, r4c). Giving the router the deck's whole 30 nm V1 spacing blocks pin access
  beside the rails' V1 arrays (5335 cut-spacing violations after the first pass). The next step
  would be the deck's V1 rules in the router's own terms (end-cap-dependent spacing, LEF58 cut
  rules), tried on a kit cell row before a flow run; not tried here.

# flow: attempt 4 at row drc, the study's settings (DFFLQNx1 only, V1 spacing table, even rows)

What was tried, after attempts 1 to 3 (the notes "flow: attempt 1 at row drc" to "flow: attempt 3
at row drc"), on the synchronous-reset RTL of the work tree, all on 2026-12-22:
- Every register on DFFLQNx1: DFFASRHQNx1, DFFHQN*, DFFHQx4, DFFLQx4, DFFLQNx2, DFFLQNx3, DHL*,
  DLL*, TIEHIx1 and TIELOx1 added to DONT_USE_CELLS (SDF* and ICG* were there). Synthesis maps
  the 280 registers to DFFLQNx1 and places no tie cell (1_2_yosys.v and 6_final.v of each run).
- V1 spacing by overlap: flow/tech_lef.py writes a copy of the platform's technology LEF into the
  run's objects folder (flow/run.sh) with `LEF58_CUTCLASS "CUTCLASS V1 WIDTH 0.018 ;"` and
  `LEF58_SPACINGTABLE "SPACINGTABLE DEFAULT 0.018 PRL 0.0 CUTCLASS V1 V1 0.027 0.018 ;"`, and
  config.mk points TECH_LEF at it. The detailed router takes the first value (27 nm) for cuts
  that do not overlap in x or y, the second (18 nm) for cuts that do (OpenROAD's
  checkLef58CutSpacingTbl); OpenROAD reads the copy as one cut class, default 18, PRL 0.
- An even row count: flow/rows.tcl (POST_FLOORPLAN_TCL) drops the top row and moves the core's
  top edge below it when the count is odd. Every run here had 92 rows, so it did nothing; on
  flow-a4a's floorplan with one row removed by hand it dropped ROW_90 (91 to 90 rows, top row MX).
- After flow-a4a: CTS_ARGS with `-apply_ndr none`, and AO31x2 as DONT_USE; after flow-a4b,
  AOI211x1 as DONT_USE.

Runs: `cd /work/main && FLOW_CORES=2 signoff sim signoff/godwit.toml flow --corner tt --out
build/signoff/flow-NAME` (a4a, a4b, a4c). flow-a4a ran before flow/godwit_ctrl.sdc had its
false path from rst_n to the outputs (the note "flow: setup slack -1164 ps on the reset's output
gate"); a4b and a4c ran with it.

| figure | r4a (attempt 3, landed) | a4a | a4b | a4c |
|---|---|---|---|---|
| RTL reset | asynchronous | synchronous | synchronous | synchronous |
| settings | attempt 3 | DFFLQNx1 only, no tie cells, V1 table | a4a's, no clock NDR, AO31x2 dont-use, rows.tcl | a4b's, AOI211x1 dont-use |
| markers inside cells (TIEHIx1, DFFASRHQNx1) | 18 | 0 | 0 | 0 |
| V1.S.4 | 5 | 0 | 0 | 0 |
| M1.S.2 | 1 | 1 (AO31x2 A1) | 1 (AOI211x1 Y) | 0 |
| M1.S.6 | 0 | 1 (AO31x2 A1) | 0 | 0 |
| GATE.S.1 | 0 | 0 | 0 | 0 |
| router violations | 0 | 1 (M2 spacing, fb's root NDR wire and port reg_rdata[6]) | 0 | 0 |
| router passes (violations after each) | - | 48 (487, 74, 66, 6, 2, then 1 or 2) | 4 (437, 51, 15, 0) | 5 (426, 47, 52, 10, 0) |
| drc_violations | 24 | 3 | 1 | 0 |
| setup slack slow / fast (ps) | 219.82 (worst) | -1164.54 / -1079.89 | 118.14 / 472.28 | 119.10 / 472.84 |
| hold slack slow / fast (ps) | 24.24 (worst) | 53.63 / 24.61 | 53.82 / 23.89 | 56.63 / 24.06 |
| core area (um2), rows | 663.46 | 625.07, 92 | 625.07, 92 | 623.73, 92 |
| cells: synthesis, placed, registers | 2074, 2428, 279 | 2210, 2514, 280 | 2206, 2506, 280 | 2207, 2498, 280 |
| bench wall (s) | 816 | 1488 | 697 | 851 |

Where the last markers were:
- a4a's router violation: fb's port and reg_rdata[6]'s sat on adjacent M2 tracks (36 nm pitch) at
  the left edge; the clock tree's default rule for the roots (CTS_NDR_0 and _1 on clk_ref, fb and
  their first nets: M2 spacing 36 nm) holds fb's wire from its port 36 nm off, which the pin
  placer does not know. Without the rule the router ends clean.
- a4a's M1.S.2 and M1.S.6: a VIA12 centred on the top edge of AO31x2's A1 bar, the pad 11 nm
  above it and 18 nm beside the pin's own right leg (the study met the same cell at M1.S.4-5).
- a4b's M1.S.2: a VIA12 on AOI211x1's Y centred on the bottom edge of its 18 nm bar (the M2 track
  misses the bar's centre), the pad 11 nm below it and 14 nm from pin C's end (corner to corner
  23 nm against 25). Attempt 3 met AOI211x1 at the same rule (r4b 3, r4c 1).

Flow run with the planted fault (tests/faults/flow_no_hold_repair.patch applied to a copy of the
work tree without build/, /work/scratch-flowfault, with a4c's settings): `cd
/work/scratch-flowfault && FLOW_CORES=2 signoff sim signoff/godwit.toml flow --corner tt --out
build/signoff/flow-fault`, 2026-12-22; row hold missed, as the fault is meant to:

| figure | a4c | flow-fault |
|---|---|---|
| hold slack slow / fast (ps) | 56.63 / 24.06 | -116.49 / -60.43 |
| setup slack slow / fast (ps) | 119.10 / 472.84 | 118.62 / 472.63 |
| drc_violations | 0 | 0 |
| cells placed | 2498 | 2399 |

Reading: the study's settings reach drc 0 on this netlist with two more cells held out of use and no
spacing rule on the clock roots, with setup 119 ps and hold 24 ps. What is left: AO31x2 and AOI211x1
are held out for one placement each, and another netlist can put the same off-centre VIA12 pad on
another cell with horizontal M1 pin bars; the router's via-in-pin option for M1
(VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER) would address the cause, untried. flow/rows.tcl has
not acted in a full run.

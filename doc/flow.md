# The logic's flow: godwit_ctrl on asap7

Run: `signoff sim signoff/godwit.toml flow --corner tt --out build/signoff/flow-r4a` (the flow
bench, `python3 bench/flow.py`, which runs `flow/run.sh`) on a copy of the worktree with the flow
files of this commit (the RTL as at 307e361), 2026-12-22, FLOW_CORES=1, with other runs on the
machine. Timing is the routed design's (6_final.odb with its extracted SPEF), read with the
project's SDC in one OpenROAD session a library corner (`flow/sta.tcl`); the flow's own last report
mixes both corners in one session and is not used. Not run: the flow's `make lvs` (fails as
installed), the planted fault on these flow files (its patch still applies), and no sign-off run
(`signoff run`) with the bench in it. The three attempts at row drc that led here are in the notes
"flow: attempt 1 at row drc", "flow: attempt 2 at row drc" and "flow: attempt 3 at row drc".

## Results

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) | row |
|---|---|---|---|
| worst setup slack (ps) | 219.82 | 522.19 | setup, at least 0: met |
| worst hold slack (ps) | 55.96 | 24.24 | hold, at least 0: met |
| slew, capacitance violations | 0, 0 | 0, 0 | - |

| figure | value | row |
|---|---|---|
| detailed router's violations | 0 | - |
| markers of the flow's DRC deck (KLayout, asap7.lydrc) | 24 | - |
| drc_violations (the two above) | 24 | drc, at most 0: missed |
| core area (um2) | 663.46 | logic_area, no limit |
| cells after synthesis (slow library) | 2074 | - |
| placed cells, taps and fill aside | 2428 (279 registers) | - |
| utilisation of the core (%) | 44.9 | - |
| bench CPU, wall (s) | 815, 816 | - |

The 24 markers by rule and place:

| rule | markers | where | cause |
|---|---|---|---|
| LIG.LISD.S.7, V0.S.1 | 10 | inside TIEHIx1 (two orientations) | the kit's cell; a tie on each register's unused set or reset pin |
| LIG.SDT.S.8, V0.S.1, V1.S.4 | 8 | inside DFFASRHQNx1 (two orientations) | the kit's cell; the library's only flip-flop with an asynchronous reset |
| V1.S.4 | 5 | V1 on the pins of OAI22x1 (2), NAND2x1 (2), NAND3x1 | V1 corner spacing that the technology LEF does not give the router |
| M1.S.2 | 1 | the router's VIA12 pad on a NAND3x1 pin | as above, M1 |

Against the first form of the flow (78 markers on commit 8efeeaf, again 78 in flow-0 of the
attempts): DONT_USE AO211x2, AND3x1, OR3x1, AOI21x1 and OAI21x1 removes GATE.ACTIVE.S.4 and the 31
M1.S.2 and M1.S.6 markers; a grid of M1 and M2 rails with 18 nm M3 stripes (flow/pdn.tcl) removes
the 5 via-array markers; routing on M2 and M3 only removes the 14 M4.S.3 and M4.S.5 markers.
Cells against the architecture's budget of 800 (section Budgets): 3.0 times over when placed,
2.6 times after synthesis (the note "logic: 2.5 times the architecture's cell budget").

Wall time by step (the flow's own log, one core): synthesis 3 s, floorplan and grid 8 s,
placement 14 s, clock tree 11 s, global routing 46 s, detailed routing 372 s, DRC deck 296 s.

## Worst paths

From the run on commit 8efeeaf (the flow's first form); not read again on flow-r4a.

| check | corner | path | slack (ps) |
|---|---|---|---|
| setup | slow | FB counter u_bs.fb_cnt_q increment, 800 ps period | 202.11 |
| setup | slow | reg_addr to reg_rdata, combinational, inside 800 ps left by the bus budgets | 240.99 |
| hold | fast | synchroniser stages (u_sync_inw, u_sync_outl, u_bs.u_ack: meta to q) | 28.63 |

## Constraints (flow/godwit_ctrl.sdc; ps and fF)

| item | value | reason |
|---|---|---|
| REF | 4000 ps | 250 MHz reference |
| FB | 800 ps | band 7 at V_PRE at ff (9.09 GHz, the ring bench) x1.1, N = 8: the fastest count |
| derate | 0.95 early, 1.05 late, cells and nets | 5 % on-chip variation; a derate scales every path, hold too |
| register bus in | max 1600, min 0 (REF) | 40 % of the cycle outside; min 0 needs hold buffers |
| reg_rdata out | max 1600, min 0 (REF) | as the bus inputs |
| controls out (ndiv, cpc, band, preset, pfd_en, fl_en, bias_en, lock, lol) | max 2000, min 0 (REF) | settled half a REF cycle before the next edge |
| rst_n, inw, outl | max delay 1000, no hold | asynchronous, each into a two-flop synchroniser |
| REF and FB crossings | max delay 800 each way, no hold | run, ack, the reset into the FB domain, the count frozen while read |
| drive, load | BUFx2 on every input, 4 fF on every output | |

## Flow settings (flow/config.mk)

Synthesis at the slow library (CORNER = WC, read_slang); timing repair at both library corners
(CORNERS = slow fast with the WC and BC NLDM libraries), hold repaired to 20 ps
(HOLD_SLACK_MARGIN); CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60, CORE_MARGIN 2 um.

| setting | value | reason |
|---|---|---|
| DONT_USE_CELLS | the platform's list, AO211x2, AND3x1, OR3x1, AOI21x1, OAI21x1 | AO211x2's own GATE.ACTIVE.S.4; M1 and V1 markers where the router lands on the other four's pins |
| PDN_TCL | flow/pdn.tcl: M1, M2 rails; M3 stripes 18 nm, a VDD-VSS pair each 5.4 um; pins on M3 | one V2 as wide as its M3 at each crossing; the platform's M1-M2-M5-M6 grid breaks V2.M3.AUX.2, V4.M5.AUX.2 and V5.M6.AUX.2 |
| MIN/MAX_ROUTING_LAYER, MIN_CLK_ROUTING_LAYER | M2, M3, M2 | the deck's M4 tip-to-tip and parallel-run rules are not in the technology LEF |
| IO_PLACER_H, IO_PLACER_V | M2, M3 | the routing layers |

At 40 % the global router uses 23.5 % of M2 and 16.7 % of M3, and the detailed router is clean
after its seventh pass (593, 81, 45, 6, 2, 2, 0 violations). The clock tree step added 109 hold
buffers.

## Planted fault

`tests/faults/flow_no_hold_repair.patch` ([[fault]], fails = "spec:hold") skips the timing repair
after the clock tree and after global routing (SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR).
On a patched copy of the worktree at commit 8efeeaf, the flow's first form (`signoff sim
signoff/godwit.toml flow --corner tt`, 2026-12-22); not run on the present flow files:

| figure | clean | fault |
|---|---|---|
| hold_slack_ps (worst of both corners) | 28.63 | -94.75 (slow; -51.53 fast): reg_wdata into u_regs.h_q |
| setup_slack_ps | 202.11 | 202.32 |
| drc_violations | 78 | 71 |
| row hold | met | missed |

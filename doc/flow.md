# The logic's flow: godwit_ctrl on asap7

Run: `signoff sim signoff/godwit.toml flow --corner tt --out build/signoff/flow` (the flow bench,
`python3 bench/flow.py`, which runs `flow/run.sh`) on commit 8efeeaf, 2026-12-22, 2 cores, with
other runs on the machine. Timing is the routed design's (6_final.odb with its extracted SPEF),
read with the project's SDC in one OpenROAD session a library corner (`flow/sta.tcl`); the flow's
own last report mixes both corners in one session and is not used. A trial run with the same flow
files before the bench's last edits gave the same slack, DRC and area. Not run: the flow's `make
lvs` (fails as installed), and no sign-off run (`signoff run`) with the bench in it.

## Results

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) | row |
|---|---|---|---|
| worst setup slack (ps) | 202.11 | 519.06 | setup, at least 0: met |
| worst hold slack (ps) | 62.40 | 28.63 | hold, at least 0: met |
| slew, capacitance violations | 0, 0 | 0, 0 | - |

| figure | value | row |
|---|---|---|
| detailed router's violations | 0 | - |
| markers of the flow's DRC deck (KLayout, asap7.lydrc) | 78 | - |
| drc_violations (the two above) | 78 | drc, at most 0: missed |
| core area (um2) | 652.37 (die 887.50) | logic_area, no limit |
| cells after synthesis (slow library) | 2009 (266.1 um2) | - |
| placed cells, taps and fill aside | 2344 (279 registers) | - |
| utilisation of the core (%) | 44.9 | - |
| bench CPU, wall (s) | 730, 557 | - |

Cells against the architecture's budget of 800 (section Budgets): 2.9 times over when placed,
2.5 times after synthesis (notes/logic-cell-count.md). The DRC markers all lie in the kit's cells
(TIEHIx1, DFFASRHQNx1, AO211x2), on the cells' M1 and V1 at the top level, in M4 wire rules that
the technology LEF does not give the router, and in the supply grid's via arrays
(notes/flow-drc-kit-markers.md).

Wall time by step (the flow's own log): synthesis 6 s, floorplan 13 s, placement 25 s, clock tree
10 s, global routing 26 s, detailed routing 142 s, fill and GDS 15 s (237 s in all), DRC deck
285 s, routed timing at both corners about 10 s.

## Worst paths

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
(HOLD_SLACK_MARGIN); CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60, CORE_MARGIN 2 um. At 40 % the
global router uses 19.9 % of M2 and less of every other layer, and the detailed router is clean
after its fourth pass (540, 38, 12, 0 violations). Before repair 89 endpoints missed hold, the
worst on the register bus's paths into u_regs (-111.6 ps with the 20 ps margin); the clock tree
step added 102 hold buffers, and global routing found no more to repair.

## Planted fault

`tests/faults/flow_no_hold_repair.patch` ([[fault]], fails = "spec:hold") skips the timing repair
after the clock tree and after global routing (SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR).
On a patched copy of the worktree (`signoff sim signoff/godwit.toml flow --corner tt`, 2026-12-22):

| figure | clean | fault |
|---|---|---|
| hold_slack_ps (worst of both corners) | 28.63 | -94.75 (slow; -51.53 fast): reg_wdata into u_regs.h_q |
| setup_slack_ps | 202.11 | 202.32 |
| drc_violations | 78 | 71 |
| row hold | met | missed |

# The logic's flow: godwit_ctrl on asap7

Run: `signoff sim signoff/godwit.toml flow --out build/signoff/flow-fix` (the flow bench, `python3
bench/flow.py`, which runs `flow/run.sh`) on commit 2baa824, 2026-12-23, FLOW_CORES=2, with other
runs on the machine: the RTL with the end bands' reach count. The sign-off run S13 (clean clone of
98b8403, the same RTL) gave the same figures. Timing is the routed design's
(6_final.odb with its extracted SPEF), read with the project's SDC in one OpenROAD session a
library corner (`flow/sta.tcl`); power likewise at the typical library (`flow/power.tcl`,
section Power estimate); the flow's own last report mixes both corners in one session and
is not used. Not run: the flow's `make lvs` (fails as installed). The attempts at row drc that led
here are in the notes "flow: attempt 1 at row drc" to "flow: attempt 4 at row drc"; their run,
flow-a4c (abff425, 2026-12-22, the RTL before the reach count), is the one the later sections
compare with.

## Results

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 25 C) | row |
|---|---|---|---|
| worst setup slack (ps) | 112.08 | 469.63 | setup, at least 0: met |
| worst hold slack (ps) | 49.29 | 21.77 | hold, at least 0: met |
| slew, capacitance violations | 0, 0 | 0, 0 | - |

| figure | value | row |
|---|---|---|
| detailed router's violations | 0 | - |
| markers of the flow's DRC deck (KLayout, asap7.lydrc) | 0 | - |
| drc_violations (the two above) | 0 | drc, at most 0: met |
| core area (um2) | 653.74 | logic_area, no limit |
| cells after synthesis (slow library) | 2327 (2207 in flow-a4c) | - |
| placed cells, taps and fill aside | 2621 (284 registers, every one DFFLQNx1; no tie cell; 2498 in flow-a4c) | - |
| utilisation of the core (%) | 44.8 | - |
| hold buffers added after the clock tree | 97 | - |
| bench CPU, wall (s) | 953, 877 | - |

What took the markers from 24 to 0 (the note "flow: attempt 4 at row drc"): a synchronous reset
in the RTL, so that every register maps to DFFLQNx1 with every other flip-flop, latch and both tie
cells held out of use (18 markers inside TIEHIx1 and DFFASRHQNx1 gone); a run-time copy of the
technology LEF whose V1 keeps 27 nm from cuts it does not overlap and 18 nm from those it does
(flow/tech_lef.py: the V1.S.4 at pins gone); AO31x2 and AOI211x1 held out of use (an off-centre
VIA12 pad on their M1 pin bars: M1.S.2, M1.S.6); no spacing rule on the clock roots (fb's root
wire against the next port). flow/rows.tcl keeps the row count even; this floorplan has 92 rows
and it did not act. Cells against the architecture's budget of 2000 placed cells (section
Budgets): 2621, missed (signoff/pending, logic-cell-budget).

Wall time by step in flow-a4c (the flow's own log, two cores): synthesis 6 s, floorplan and grid 12 s,
placement 20 s, clock tree 15 s, global routing 41 s, detailed routing 130 s, DRC deck 532 s.
The detailed router is clean after its fifth pass (426, 47, 52, 10, 0 violations); global
routing uses 23.1 % of M2 and 16.3 % of M3. The clock tree step added 94 hold buffers and global
routing 5.

## Power estimate (flow/power.tcl)

Run: `FLOW_CORES=1 signoff sim signoff/godwit.toml flow --corner tt --out
build/signoff/flowpow-v1` on the work tree of commit 853ad11, 2026-12-22, one core: every figure
above equal to flow-a4c's (setup 119.10 / 472.84 ps, hold 56.63 / 24.06 ps, drc 0, 623.73 um2,
2207 and 2498 cells); bench 720 s CPU, 724 s wall. The figures have no row.

OpenSTA's `report_power` on the routed design with its extracted SPEF, in one OpenROAD session of
its own, at the kit's typical library (TT, 0.70 V, 25 C, the analog tt corner's supply and
temperature). The project's SDC, but FB at 4000 ps: in lock it runs at REF's rate, and the SDC's
800 ps is timing's fastest count. Activity: every data input at 0.1 transitions a 4 ns cycle,
duty 0.5 (`set_power_activity -input`), a stated default, carried through flops and gates by
OpenSTA; clocks at two transitions a cycle. Not the logic bench's activity: that bench simulates
the RTL, not the routed netlist, and benches share no results; it would take a gate-level
simulation inside the flow bench.

| group | internal (uW) | switching (uW) | leakage (uW) | total (uW) |
|---|---|---|---|---|
| sequential | 89.17 | 2.68 | 0.06 | 91.91 |
| combinational | 22.55 | 22.66 | 0.20 | 45.40 |
| clock tree | 58.16 | 56.62 | 0.02 | 114.80 |
| logic_power_uw | 169.89 | 81.95 | 0.28 | 252.12 |

On flow-fix's routed design (the reach count in, 2026-12-23): 265.07 uW (internal 176.47,
switching 88.30, leakage 0.29); its groups were not read out.

Against the input activity (scratch sessions of flow/power.tcl with only the activity changed,
openroad on flowpow-v1's routed design, 2026-12-22): 212.36 uW at 0.01, 252.12 uW at 0.1, 307.75
uW at 0.3. The clock tree stays at 114.80 uW and the flops' internal power moves only from 83.71
to 96.62 uW: the estimate is mostly the two 250 MHz clocks.

## Worst paths

In flow-a4c (the RTL before the reach count); flow-fix's paths were not read out.

| check | corner | path | slack (ps) |
|---|---|---|---|
| setup | slow | FB counter u_bs.fb_cnt_q increment, 800 ps period | 119.10 |
| setup | slow | FB counter into band search's capture u_bs.cnt_now (REF-FB crossing, 800 ps max delay) | 586.83 |
| setup | fast | FB counter increment | 472.84 |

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
| rst_n to the outputs | false path | the outputs' reset gate: the fall is an asynchronous assertion, the rise reaches them only through the synchroniser |
| REF and FB crossings | max delay 800 each way, no hold | run, ack, the count frozen while read |
| drive, load | BUFx2 on every input, 4 fF on every output | |

## Flow settings (flow/config.mk)

Synthesis at the slow library (CORNER = WC, read_slang); timing repair at both library corners
(CORNERS = slow fast with the WC and BC NLDM libraries), hold repaired to 20 ps
(HOLD_SLACK_MARGIN); CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60, CORE_MARGIN 2 um.

| setting | value | reason |
|---|---|---|
| DONT_USE_CELLS | the platform's list, AO211x2, AND3x1, OR3x1, AOI21x1, OAI21x1, AO31x2, AOI211x1; every flip-flop and latch but DFFLQNx1; TIEHIx1, TIELOx1 | AO211x2's own GATE.ACTIVE.S.4; M1 and V1 markers where the router lands on the others' pins; markers inside the kit's flip-flops and tie cells (flow/kit_drc.py) |
| TECH_LEF | a run-time copy of the platform's (flow/tech_lef.py, in the run's objects folder) with a V1 cut class and spacing table, PRL 0: 27 nm, 18 nm overlapping | the deck asks 23..30 nm corner to corner by M2 end cap; 30 nm blocks pin access beside the rails' V1 |
| CTS_ARGS | the platform's, with `-apply_ndr none` | the roots' double spacing, unknown to the pin placer, put fb's wire 36 nm from the next port |
| POST_FLOORPLAN_TCL | flow/rows.tcl: an odd row count loses its top row | a FILLERxp5 in a top row facing the core edge trips GATE.S.1 |
| PDN_TCL | flow/pdn.tcl: M1, M2 rails; M3 stripes 18 nm, a VDD-VSS pair each 5.4 um; pins on M3 | one V2 as wide as its M3 at each crossing; the platform's M1-M2-M5-M6 grid breaks V2.M3.AUX.2, V4.M5.AUX.2 and V5.M6.AUX.2 |
| MIN/MAX_ROUTING_LAYER, MIN_CLK_ROUTING_LAYER | M2, M3, M2 | the deck's M4 tip-to-tip and parallel-run rules are not in the technology LEF |
| IO_PLACER_H, IO_PLACER_V | M2, M3 | the routing layers |

## Planted fault

`tests/faults/flow_no_hold_repair.patch` ([[fault]], fails = "spec:hold") skips the timing repair
after the clock tree and after global routing (SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR).
On a patched copy of the same work tree (`signoff sim signoff/godwit.toml flow --corner tt --out
build/signoff/flow-fault`, 2026-12-22):

| figure | clean (flow-a4c) | fault |
|---|---|---|
| hold slack slow / fast (ps) | 56.63 / 24.06 | -116.49 / -60.43 |
| setup_slack_ps | 119.10 | 118.62 |
| drc_violations | 0 | 0 |
| placed cells | 2498 | 2399 |
| row hold | met | missed |

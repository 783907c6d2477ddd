# flow: attempt 2 at row drc, a synchronous reset (scratch, not landed)

What was tried: the RTL with every register reset synchronously: `always_ff @(posedge clk)`
throughout, `rst_n` through two REF flops (godwit_sync2 with its reset held off and `rst_n` as
its data) and from there into the FB domain through two FB flops; flow/ as in attempt 1, plus
DFFASRHQNx1, DFFHQN* and DFFHQx4 as DONT_USE, since the kit's positive-edge flip-flops trip the
deck by themselves too (the note "flow: attempt 1 at row drc"), so that synthesis maps every
register to the clean negative-edge DFFLQx4 behind one clock inverter. The patch is kept under
build/a2 of the worktree (sync-reset-rtl.patch, sync-reset-flow.patch), with the README's new
reset paragraph: outputs at their reset levels from the third REF rising edge after `rst_n`
falls (the fourth when the fall meets the first flop's setup window).

Runs, 2026-12-22, on a copy of the worktree with the patch:
- flow: `signoff sim signoff/godwit.toml flow --corner tt --out build/signoff/flow-a2`,
  FLOW_CORES=1.
- logic: `signoff sim signoff/godwit.toml logic --out build/signoff/logic-a2`.
- loop: `signoff sim signoff/godwit.toml loop --corner tt --at ndiv=8 --out
  build/signoff/loop-a2`, 1 core.

| figure | attempt 1 (flow-a1) | attempt 2 (flow-a2) |
|---|---|---|
| markers inside cells (TIEHIx1, DFFASRHQNx1) | 18 | 0 |
| V1.S.4 at the top level | 7 | 34 (32 on DFFLQx4 pins, NAND2x1 1, HAxp5 1) |
| M4.S.5 | 10 | 10 |
| V4.M5.AUX.2 (attempt 1's grid) | 480 | 480 |
| drc_violations (router 0) | 515 | 524 |
| setup / hold slack (ps) | 227.79 / 25.56 | 228.82 / 25.97 |
| core area (um2) | 663.46 | 664.85 |
| cells: synthesis, placed, registers | 2074, 2427, 279 | 2105, 2455, 282 |
| tie cells after synthesis | 281 | 0 |

The tie cells go, but the reset gating that replaces the asynchronous pins adds about as many gates
(AND2x2 98 to 255), so the cell count does not fall (the note "logic: 2.5 times the
architecture's cell budget in the asap7 flow").

Logic bench: 36 of 37 cases pass; reset_outputs fails on its check "reset in band search:
defined outputs, sequencer off", which reads the outputs and `u_seq.state_q` 10 ps after `rst_n`
falls, before any REF edge: an expectation of the asynchronous reset. The case was not changed.
Its first check (no output X or Z 10 ps into the first reset) passed.

Loop bench (N = 8, band 2, CPC 16, about 21 minutes on one core): the bench stopped with "no
segment of the run reached PRESET's release" after its whole run (22 segments, 392 ns), so rows
locks_tt, power and lock_transistors have no figure. The harness's lines show LOL at x from
t = 0: its 1 ps power-on reset holds no REF edge, so no register the harness does not force is
ever reset, and the CPC pass that PRESET's release waits for never completes.

Reading: with the synchronous reset no marker is left inside a cell, so the markers that remain
are the router's and the grid's (attempt 3). Not landed: the logic bench's reset_outputs case and
the mixed-signal harness's 1 ps power-on reset (bench/ctrl_deck.sv, no REF edge inside it) both
rest on the asynchronous reset, which the kit offers only as DFFASRHQNx1, a cell with markers of
its own. Landing it needs the lead's word on both.

# settle: the settling run stopped at the logic's lock flag

What failed: the settling run at tt, N = 16 (1.25 ps steps), with the logic's RTL in the deck,
stopped at 252.061 ns, the instant the lock flag leaves d_cosim (its REF edge at 252.011 ns plus
the 50 ps clock to output): "Timestep too small ... timestep = 1.5625e-24: trouble with node
alg_out#branch_1_15" (signoff sim signoff/godwit.toml settle --corner tt --at ndiv=16,
2026-12-21, twice). Every earlier output (PRESET, PFD_EN, FL_EN) passed, as did the lock flag at
2.5 ps steps (loop bench at tt, N = 8 and 16; settle at tt, N = 8).
Cause: not found. The step left, 1.6e-24 s, says two breakpoints a hair apart at the output's
instant; the flag's path was not it: with the bench's timers off the flag's digital node (no
adc_bridge on LOCK) it stopped at the same instant, and so it did with the output bridges' edges
at 25 ps instead of 20 (scratch rerun of the deck). With the clock to output at 51 ps the run
went past the flag and through (the bench's rerun, same command, 2026-12-21: phase_err_ps 0.233,
static_offset_ps -0.233, settle_err_pct 12.5, overshoot_err_pct 3.0; the settling run's CPU 26.5
min with the stopped attempt, against 16.2 in S5). At ss, N = 16, the first attempt ran through.
Fix (bench): a settling run that stops with "timestep too small" runs once more with the logic's
clock to output at 51 ps, said so in the bench's output; the timers take the flag's digital node.

Tried (the design review, section Review of the logic and margins landing, L9): the logic's
clock to output at 51 ps from the start at every corner, no rerun (bench/settle.py with the patch notes/attempts/l3-settle-spur-at-rest.patch, `signoff
sim signoff/godwit.toml settle --corner C --at ndiv=16`, 2026-12-22). Every settling run went
through, but the clock to output moves agree_settle past its limit at ff, where the 2 % settling
time sits on a cycle boundary (notes/settle-model-offset.md, attempt 3):

| corner | settle_err_pct, 51 ps | in S10 | overshoot_err_pct, 51 ps | in S10 | settling run CPU (min) |
|---|---|---|---|---|---|
| tt | 11.73 | 11.73 (the 51 ps rerun) | 4.434 | 4.434 | 21.8 (S10 with the rerun: 42.7) |
| ss_cold | 13.21 | 13.21 (the 51 ps rerun) | 0.957 | 0.957 | 23.9 (45.7) |
| ss | 8.633 | 8.472 (50 ps) | 10.22 | 10.28 | 23.7 (25.9) |
| ff | 20.04 | 11.70 (50 ps) | 5.728 | 0.967 | 22.7 (27.6) |

Not landed: the rerun stays as it was. Left: the stop's cause at 50 ps (tt and ss_cold at
N = 16, ff at N = 8), and an agree_settle that does not move a whole REF cycle on a 1 ps change.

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

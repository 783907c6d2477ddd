# loop: "timestep too small" at 50 steps a cycle

What failed: the whole transistor loop at tt, N = 16, trap with at most 5 ps a step (50 a
cycle of 4 GHz), stopped at 11 to 16 ns with "Timestep too small ... trouble with node
xpll.xpfd.xr.ap" or "cause unrecorded" (ngspice 45, 2026-12-20). It failed the same way with
gear, with xmu = 0.4, with itl4 = 100, with rshunt = 1e9 and with the PFD's stack swapped; the
failing time moved with which cells were stand-ins, so no one cell causes it.
Cause: steps of 5 ps across the few-ps rail-to-rail edges of the small internal nodes (PFD,
window, buffer) leave Newton without a good start; the step is then cut to nothing. With at
most 2.5 ps a step the same 30 ns ran through, in the same CPU time (9 ms a step against 18 ms
at 5 ps, which took twice the Newton iterations).
Fix (bench): at most 100 steps a cycle of the output and never more than 2.5 ps a step. A run
that still stops on "timestep too small" fails the bench (no retry: a rerun at half the step takes
twice as long, beyond CI's time). Seen so far: ff, N = 8 stopped so at 138 ns (sign-off run of
2026-12-20); that corner's locks row is on the pending list.

## Second hazard: a step that divides the logic's clock to output (2026-12-23)

At 2.5 ps a step the run's largest step divides the logic's 50 ps clock to output, the cause of
the settle bench's stops at a logic output (notes/settle-logic-output-stop.md); the loop bench
had not stopped so, by rounding alone. Fix (bench): never more than 2.4 ps a step, no divisor of
50 ps; at 2..4 GHz 100 steps a cycle is never finer, so every run takes 2.4 ps.

| N | locks_tt, 2.5 ps (S11) | locks_tt, 2.4 ps | lock_transistors (us) | CPU (min) | wall (min) | simulated (ns) | stops |
|---|---|---|---|---|---|---|---|
| 16 | 1.445 ps | 1.041 ps | 0.208 (0.208) | 19.4 | 19.4 | 347.5 | 0 |
| 8 | 1.108 ps | 0.749 ps | 0.212 (0.212) | 18.5 | 18.6 | 380.2 | 0 |

Runs: `signoff sim signoff/godwit.toml loop --corner tt --at ndiv=N --out build/signoff/loop-N
-j 1`, 2026-12-23, beside other benches on the 8 cores. The largest error over the last 32 REF
cycles moves by 0.36..0.40 ps with the step, well inside the row's 50 ps.

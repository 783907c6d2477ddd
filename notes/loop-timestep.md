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

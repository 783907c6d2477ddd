# settle: the settling run stopped on "timestep too small" at steps over 5 ps

What failed: the settle bench's settling run (pfd, cp, lf, bias, win and ilock as transistors, the
ring and divider behavioural) at tt, N = 16 (scratch runs of bench/settle.py on the cells of the
sign-off run of 2026-12-21, 2026-12-21). With trap at 80 ps (50 steps a REF cycle), 20 ps and 10 ps
at most a step it stopped at 1.8..2.1 ns, at REF's first falling edge, with "trouble with node
xref_m" (the REF buffer), "xpfd.xr.ap" or "cause unrecorded"; with the lock-detect stand-in taken
out, with gear, xmu = 0.5, reltol = 1e-4, trtol = 1, itl4 = 100 and KLU it stopped the same way.
An inverter pair alone runs at 20 ps. At 5 ps the run went through to 267 ns, then stopped with
"trouble with node bfb#branch" (the behavioural FB source driving the FB buffer's gates directly).
Cause: as in the whole loop (notes/loop-timestep.md), a step longer than a few ps across the
rail-to-rail edges of the small internal nodes leaves Newton without a start it converges from;
ngspice then cuts the step to nothing. The behavioural ring does not lift that limit, since the
PFD, window and buffers keep their edges.
Fix (bench): at most 5 ps a step; 200 ohms between the behavioural FB source and the FB buffer.
The cost is about 1.1 CPU-s a simulated ns, so the run stops at the lock flag (and at N = 16 goes on
for the phase step only), its length capped by the model's lock time + 32 cycles + 20 %.

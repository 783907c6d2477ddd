# settle: the settling run stopped on "timestep too small" at steps over 2.5 ps

What failed: the settle bench's settling run (pfd, cp, lf, bias, win and ilock as transistors, the
ring and divider behavioural) at tt, N = 16 (scratch runs of bench/settle.py on the cells of the
sign-off run of 2026-12-21, 2026-12-21):
- at most 80 ps (50 steps a REF cycle), 20 ps and 10 ps a step: stopped at 1.8..2.1 ns, at REF's
  first falling edge, "trouble with node xref_m" (the REF buffer), "xpfd.xr.ap" or "cause
  unrecorded"; the same with the lock-detect stand-in taken out, with gear, xmu = 0.5,
  reltol = 1e-4, trtol = 1, itl4 = 100, KLU, and at 80 ps with chgtol = 1e-18;
- at most 5 ps: stopped at 267 ns ("bfb#branch", the behavioural FB source driving the FB buffer's
  gates directly), and once a series resistor was in, at 168 ns, one REF edge after the injection
  cut ("cause unrecorded"), also with the stand-in's outputs behind 1 kOhm and 100 ps edges;
- an alter of the REF pulse source between `stop` and `resume` (for the phase step) stopped the
  resumed run at its first step.
An inverter pair alone runs at 20 ps.
Cause: as in the whole loop (notes/loop-timestep.md), a step longer than a few ps across the
rail-to-rail edges of the small internal nodes leaves Newton without a start it converges from;
ngspice then cuts the step to nothing. The behavioural ring does not lift that limit, since the
PFD, window and buffers keep their edges.
Fix (bench): at most 2.5 ps a step, as the loop bench; 200 ohms between the behavioural FB source and
the FB buffer; REF from a behavioural source whose edges move by the step once LOCK rises (while
REF is low), and the run stopped by a delayed copy of LOCK, so no source is altered mid-run. The
run then went through at tt (656 CPU-s for 0.42 us, about 1.6 CPU-s a simulated ns, 2026-12-21).

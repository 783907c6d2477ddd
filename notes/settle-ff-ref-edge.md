# settle: the whole deck stopped at ff on a REF falling edge

What failed: at ff the settle bench's first ten-cycle run of the whole transistor deck stopped
on "timestep too small" at 5.96 ns (N = 16, wd_+0ps; 5.85 ns at N = 8, wd_-30ps), "trouble with
node xref_m", the inner node of the kit inverter pair that buffers REF, 19 ps after REF's
first falling edge. The hold pass and the trim passes of the same deck had run. The bench then
stopped with a traceback and printed no figure at ff, the settling run's among them (sign-off run
S2, clean clone of 6a2747c, 2026-12-21).

Reruns of that deck to 6.5 ns (scratch, ngspice 45, ff, 2026-12-21):

| change | result |
|---|---|
| none (trap, at most 2.5 ps) | stops at 5.958 ns, xref_m |
| gear | stops at 5.958 ns, xref_m |
| REF source edges 30 ps instead of 20 ps | runs through |
| at most 1.25 ps a step | runs through |

Cause: a Newton failure at one edge of the 2.5 ps grid, as in notes/settle-timestep.md; the
circuit is sound (the same buffer runs at the other corners and at 1.25 ps).

Fix (bench): a whole-deck run that stops early reruns once at half the step and says so in its
output. With 20 ps source edges every ten-cycle run at ff needed that rerun (whole deck 47.8
CPU-min at N = 16, `signoff sim signoff/godwit.toml settle --corner ff --at ndiv=16`,
2026-12-21), so the REF source's edges into the kit buffer are now 30 ps at every corner. The bench also prints each figure as soon as it is
known, and a whole-deck run that still fails ends the bench with an error after the figures
already made (the settling run's among them), not a traceback.

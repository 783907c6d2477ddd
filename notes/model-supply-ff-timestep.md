# model: the supply-step run stopped at ff on the 2.5 ps grid

What failed: the model bench at ff ended with an error and printed no figure, "supply: transient
stopped at 8.049e-09 s of 4e-08 s", ngspice "Timestep too small; time = 8.04901e-09, timestep =
3.125e-24: trouble with node vbp" (`signoff sim signoff/godwit.toml model --corner ff --out
build/signoff/model.ff`, commit 9636ed6's tree, 2026-12-21). With K2's capacitor returns in a
scratch edit the same run at ff stopped at 0.519 ns. tt, ss and ss_cold ran through at 2.5 ps.

Cause: a Newton failure at one point of the 2.5 ps grid, as the whole deck's at ff (the notes on
the settle bench's time step and on its REF edge at ff); 8.05 ns is neither the start-up aid's
release (3 ns) nor the step (10 ns), and nothing else changes there.

Fix (bench): the supply-step run that stops early reruns once at 1.25 ps a step and says so in
the bench's output (model/measure_supply.py). At ff both runs needed it and ran through: the
supply step cost 4.1 CPU-min before K2 and 3.8 after (the bench 12.4 and 12.0 CPU-min), against
1.2..2.1 at the other corners (runs named in the note on the model's supply step).

Later (2026-12-22, the design review's L9): the rerun hid the stop from the sign-off, and at ff
it paid for a 2.5 ps run up to its stop each time. The supply-step run now takes 1.25 ps from the
start on the fast models (named in the corner's header) and 2.5 ps on the others; a stop fails
the bench. Runs: the note on the reruns of stopped transients.

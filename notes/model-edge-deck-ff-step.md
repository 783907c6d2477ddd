# model: the PFD's edge deck stopped at ff with the new switch drivers

What failed: `signoff sim signoff/godwit.toml model --corner ff` (2026-12-21, cp with the K1
switch drivers) stopped in the block measurements: "pfd: transient stopped at 1.042e-09 s of
1.475e-09 s", timestep too small with trouble at the REF buffer's inner node, just after REF's
second rise. The same deck ran at tt, ss and ss_cold, and at ff on the cell as landed.
Cause: the kit's BSIM-CMG has no limiting, so a Newton iterate can turn NaN at a fast edge; the
new drivers changed the step sequence at that edge (as in the settle bench's whole-deck runs at
ff).
Fix: an edge deck (PFD reset delay, window) that stops early reruns once at half the step
(2 ps), and the model bench prints a note when it did.

Later (2026-12-22, the design review's L9): the rerun hid the stop from the sign-off. The edge
decks now run at 2 ps a step from the start at every corner (STEP_EDGE, model/measure_blocks.py),
which costs some 10 CPU-s a corner (the tt decks took 1.6 and 8.0 s at 4 ps), and a stop fails
the bench. Runs: the note on the reruns of stopped transients.

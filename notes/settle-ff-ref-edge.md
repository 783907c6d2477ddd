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

Then (the design review, section Review of the logic and margins landing, L9): the rerun at half
the step hid stops that went on. In sign-off run S10 (clean clone of abff425, 2026-12-22) the
offset-free and -30 ps runs at ff, N = 16, stopped at 2.5 ps and were rerun at 1.25 ps (79.0 and
44.1 ns). A scratch run of the run at rest at ff (bench/settle.py's decks, 2026-12-22) stopped
again at 2.5 ps: "timestep too small", 6.63 ns into a part started from every node, with REF
steady high, FB low, and CKOUT at 0.7386 V, 3.6 mV over VDD, in a falling edge of the output
buffer; the node named, xref_m, was steady. The same ten cycles at 2.5 ps showed a period-two
wobble of the phase error of about 0.9 ps (0.779, 1.703, 0.783, 1.787 ps), the pump charge's
bumps near zero error at a long step (notes/settle-fine-step.md).

Cause: at ff, -40 C the ring's and the buffers' edges are the fastest of the corners, and a 2.5
ps step lets Newton start too far from the solution now and then (the kit's BSIM-CMG has no
limiting).

Fix (bench): every whole-deck run at ff takes at most 1.25 ps a step from the start
(WD_STEP_FF), no rerun; a run that stops fails the bench. The runs of that date at ff are in
notes/settle-spur-at-rest.md.

# obuf: "timestep too small" at the comparator node x1

What failed: ngspice 45 transient of obuf alone, ff, 1.2 and 4 GHz (scratch decks, run
2026-12-20) stopped with "Timestep too small ... trouble with node xo.x1" when started from the
operating point with a maximum step of 4 ps (also with gear, trtol, gmin, reltol changed).

Cause: not found in the circuit; x1 is a small node (about 0.5 fF) with a rail-to-rail edge
of a few ps. The same decks ran with a 2 ps maximum step, or with 1 fF on x1, or started
with uic; with uic every corner ran at T/50 steps for 1.36..7 GHz.

Fix (bench, not cell): bench/div.py starts every divider deck with uic (which is also the
power-up test of the divider) at T/50 steps, and reruns a deck once with a quarter of the
step if ngspice still stops on "timestep too small"; a second failure fails the bench.

Later: the divider bench now starts from operating points with a step of 0.55 obuf edge times
(notes/div-low-end-runs.md), and since 2026-12-22 it reruns nothing: a deck stopped by "timestep
too small" fails the bench (the note on the reruns of stopped transients).

# win bench: "timestep too small" at ff after cp's larger reference chain

What failed: sign-off run S7 (`.ci/run` on a clean clone of 30189d1, 2026-12-22): the win bench at ff
stopped at 13.16 ns with "Timestep too small ... trouble with node xr.n_m0_d" (inside the kit
inverter that buffers REF), so rows window and window_lol had no figure at ff (SIGNOFF FAIL).
The same deck on the cells before cp's change (commit b7345ef) ran through (t_win 44.01 ps).

Cause: cp's reference chain and replica amplifier 1 at more fins (static phase at ss_cold,
notes/pfdcp-static-phase.md) changed the uic start's transient in the pump that the win bench
carries as the PFD's load; at the REF edge near 13 ns the step control then failed with the
deck's 25 ps maximum step. Not a fault of the cell: with a 10 ps or 20 ps maximum step, or a 1 ps
first step, the same deck runs through and gives the same figures within 0.05 ps.

Fix: maximum step 10 ps in bench/win.sp. `signoff sim signoff/godwit.toml win --corner C --at
cwire=W` (2026-12-22), ps:

| corner | t_win 0.15 fF | t_win 0.3 fF | t_lol 0.15 fF | t_lol 0.3 fF |
|---|---|---|---|---|
| tt | 47.91 | 52.80 | 143.06 | 156.74 |
| ss | 52.96 | 59.16 | 158.42 | 175.59 |
| ss_cold | 50.06 | 55.99 | 150.68 | 167.51 |
| ff | 44.00 | 47.78 | 130.52 | 141.36 |

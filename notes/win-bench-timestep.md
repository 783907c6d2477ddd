# win bench: "timestep too small" above a 3 ps step

What failed: with the real drive and loads (pfd, cp, ilock, kit inverters and flip-flops, about 260
devices) the win bench cost more than the old one at its 1.5 ps largest step, and any larger step
stopped the transient with "timestep too small" (scratch runs, 2026-12-21):

| deck | largest step | stopped at | trouble node |
|---|---|---|---|
| new, tt | 5 ps | 3.04 ns (REF falling) | refb (kit inverter output) |
| new, tt | 10 ps | 14 ps | refb |
| new, ss_cold | 3 ps | 3.06 ns | refb |
| old deck (win alone, ideal UP/DN), tt | 10 ps | 9.16 ns | xw.upi |

Options reltol, abstol, vntol, gmin, rshunt, itl4, trtol, maxord and gear did not help.

Cause: ngspice's truncation-error test has an absolute floor, chgtol, 1e-14 C by default. A fin's
whole gate charge is about 1e-17 C, so the test never limited the step: it ran into edges at its
largest value, and Newton then failed at every smaller step down to 1e-23 s.

Fix: `.option chgtol=1e-18`, largest step 25 ps. The step now follows the edges. The bench at tt
against the same deck at a fixed 1.5 ps step and the default chgtol (28685 iterations):

| figure | chgtol 1e-18, step to 25 ps | fixed 1.5 ps |
|---|---|---|
| t_win (ps) | 50.23 | 50.24 |
| t_lol (ps) | 136.54 | 136.36 |
| SPU width at +100 / +200 ps (ps) | 56.21 / 156.11 | 56.10 / 156.07 |
| UP width at zero error (ps) | 26.11 | 26.12 |
| t_cq (ps) | 38.84 | 38.91 |

chgtol = 1e-16 stopped at tt and 1e-17 at ff (one variant of the deck), so 1e-18 keeps a decade
of margin.

Cost (ngspice alone, one after the other, 2026-12-21; user seconds vary with the machine's load):

| corner | old deck: iterations, s | new deck: iterations, s |
|---|---|---|
| tt | 46773, 27.2 | 8387, 22.4 |
| ss | 46920, 25.0 | 7324, 12.5 |
| ss_cold | 47103, 22.1 | 8498, 19.5 |
| ff | 47182, 29.3 | 9771, 27.3 |

The other transistor benches run fixed steps of about 1 ps; the same option may cut their cost.

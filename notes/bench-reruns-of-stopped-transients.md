# benches: transients stopped by ngspice were rerun out of the sign-off's sight (L9)

Status: landed for the ring, drift and div benches (bench/ring.py, bench/div.py). Not landed:
bench/ngrun.py's at_step, the buffer bench and the model's decks (model/measure_ring.py,
measure_blocks.py, measure_supply.py, noise.py), kept as notes/attempts/l9-buffer-model-no-reruns.patch
(against commit d65fa50): the settle and loop benches take the model's ring and edge-deck
measurements and were not run with them. The table of fixes and runs below is of the whole
attempt (bench/ngrun.py there without at_step).

What failed: the ring, div, buffer and model benches (and drift, through the ring bench's runs)
reran a transient that ngspice stopped with "timestep too small" at a smaller step and said so
only in their own words, so the sign-off, which voids a run whose output carries an ngspice
error, never saw the stop (the design review, section Review of the logic and margins landing,
L9). The model's edge decks also ran a second operating point with another stepping method.

Cause: each stop was met once and answered with a rerun, not at its cause. With the reruns taken
out (bench/ngrun.py has no at_step; a stop raises SimError and fails the bench), the first runs
of 2026-12-22 showed where the stops still were:

| bench | run | stopped | cause |
|---|---|---|---|
| ring (bench/ring.py) | t_hi, tt | 2.35 ns of 118.7 ns, 4.11 ps a step, cause unrecorded | the ring bench's longest step, 4 ps at band 7's 6.2 GHz, is above what holds at tt |
| model (model/measure_ring.py) | band2, tt | 46.7 ns of 64.7 ns, 4.72 ps a step, node vdd | the ring decks' step was one fiftieth of the fastest period, with no bound: above the longest step the devices take (4 ps at tt in the ring bench) |
| model | band0, ff | 92.5 ps, 4.17 ps a step, node xr.p1 | the same (2.5 ps at ff) |
| model, buffer | presets, ss_cold | 21 ps, 6.42 ps a step, node xr.p1 | the same (5 ps at ss_cold) |
| model (model/measure_blocks.py) | pfd, ff | operating point: gmin and source stepping failed, node ref1 | the PFD's flip-flops half set at the operating point (UP 0.64 V of 0.735 V); see the note on the model's PFD deck at fast transistors with large passives |

The rest were known from their notes and taken at their cause from the start: the edge decks'
stop at ff at REF's second rise at 4 ps (notes/model-edge-deck-ff-step.md), the supply-step run
at ff at 2.5 ps (notes/model-supply-ff-timestep.md), the jitter snapshot from the operating point
at ff at one fiftieth of a period ("ff needed 2.5 ps").

Fix:

| bench | rerun taken out | now, from the start |
|---|---|---|
| ngrun | at_step, RERUNS, stopped() | a transient stopped before 99.9 % of its end raises SimError |
| ring, drift | stepped() and kick(): a stopped run again at half the step, twice | the longest step still follows band 7's preset frequency, now 2.7 ps at 6.2 GHz within 1.5..3.2 ps (was 4 ps within 1.5..5 ps); a stop fails the bench. A period under 50 steps still reruns at a finer step (not a stop), now printed |
| div | both ring runs, the pilot, each N (windows twice as wide) and the power run through at_step; figure `reruns` | the same steps; no figure `reruns` |
| buffer | each seeded run through at_step; figure `reruns` | 2 ps; the four operating-point starts (op_retries) stay |
| model: ring decks | a stopped run at half the step, twice | the longest step follows band 7's preset frequency as in the ring bench, 2.7 ps at 6.2 GHz, within 1.5..3.2 ps (tt 2.77, ff 1.84, ss and ss_cold 3.2 ps) |
| model: edge decks | at half the step; a second operating point with gmin stepping | 2 ps; the PFD in reset for the operating point, released at 0.2 ns with REF low; gmin stepping as the other decks |
| model: supply step | at half the step (ff) | 1.25 ps on the fast models, 2.5 ps on the others |
| model: jitter snapshot | one fiftieth of a period, then a half and a quarter of it | at most 2.5 ps |

Runs (signoff sim signoff/godwit.toml BENCH --corner C --out build/signoff/h18.BENCH.C, the whole
attempt, 2026-12-22, two ngspice processes at most on a shared machine; CPU, wall, simulated time
and Newton iterations as the bench printed them; S10 from the datasheet):

| bench | corner | CPU (min) | wall (min) | simulated (ns) | Newton iterations (S10) | stops, reruns | figures (S10) |
|---|---|---|---|---|---|---|---|
| ring | tt | 5.1 | 2.8 | 267 | 309138 (262716) | 0, 0 | f_low 0.3961, f_high 8.466 GHz, overlap 135.1 %, reach 40.17 %, gap 10.92 %, margin 29.54 %, kick 0.2904 GHz (0.3961, 8.466, 135.1, 40.21, 10.88, 29.46, 0.2903) |
| ring | ss | 5.5 | 2.9 | 361 | 340078 (248030) | 0, 0 | 0.3377, 5.240, 85.56, 17.11, 11.86, 9.45, 0.2442 (0.3377, 5.24, 85.59, 17.12, 11.84, 9.45, 0.2441) |
| ring | ss_cold | 6.8 | 3.6 | 429 | 397210 (440381) | 0, 0 | 0.2024, 5.618, 149.9, 56.21, 10.65, 40.44, 0.2041 (0.2024, 5.617, 149.9, 56.2, 10.65, 40.43, 0.2041) |
| ring | ff | 4.8 | 2.7 | 170 | 305635 (320530) | 0, 0; t_pre_f once at a finer step (a period under 50 steps) | 0.5761, 13.62, 167.6, 49.76, 10.27, 37.21, 0.4517 (0.5761, 13.62, 167.6, 49.79, 10.22, 37.16, 0.4517) |
| div | tt | 4.9 | 5.0 | 458 | 324997 (324997) | 0, 0 | errors 0, f_ring_hi 8.473 GHz, f_ring_lo 0.3955 GHz (equal) |
| div | ss | 5.0 | 5.2 | 544 | 314033 (314033) | 0, 0 | 5.436, 0.3371 GHz (equal) |
| div | ss_cold | 5.7 | 6.4 | 817 | 343924 (343924) | 0, 0 | 5.695, 0.2022 GHz (equal) |
| div | ff | 5.6 | 5.6 | 331 | 339221 (339221) | 0, 0 | 13.515, 0.5751 GHz (13.52, 0.5751) |
| buffer | tt | 15.2 | 15.2 | 449 | 714025 (710379) | 0, 0 | duty_low 45.35 %, duty_high 54.53 % (45.35, 54.53) |
| buffer | ss | 13.9 | 14.5 | 449 | 685305 (685305) | 0, 0 | 44.54, 53.98 % (equal); run before the ring decks' step bound (`--out build/signoff/h18.buffer.ss`, moved aside), not run since |
| buffer | ss_cold | 16.3 | 16.4 | 484 | 763750 (766582) | 0, 0; one operating-point start | 45.44, 54.98 % (equal) |
| buffer | ff | 18.1 | 18.3 | 459 | 750624 (755070) | 0, 0; 15 operating-point starts | 45.50, 54.76 % (45.49, 54.76) |
| model | tt | 8.1 | 8.1 | 313 | 419133 (485028) | 0, 0 | fN 12.87 / 12.68 MHz, zeta 0.7709 / 0.7539, jitter 4.041 ps, supply step 21.70 ps (12.87 / 12.68, 0.7711 / 0.7539, 4.042, 21.7) |
| model | ss | 7.9 | 7.9 | 312 | 399871 (367325) | 0, 0 | 10.30 / 10.22, 0.8273 / 0.8227, 4.874 ps, 43.55 ps (10.3 / 10.22, 0.8267 / 0.8227, 4.861, 43.55) |
| model | ss_cold | 7.5 | 7.6 | 269 | 345472 (389815) | 0, 0 | 14.14 / 13.30, 0.8607 / 0.7731, 4.228 ps, 22.84 ps (14.14 / 13.3, 0.8609 / 0.7731, 4.233, 22.84) |
| model | ff | 8.8 | 8.9 | 294 | 550861 (622068) | 0, 0 | 13.88 / 14.03, 0.8774 / 0.8517, 3.150 ps, 9.42 ps (13.88 / 14.03, 0.8774 / 0.8515, 3.157, 9.44) |
| drift | tt | 1.1 | 1.0 | 46 | 56051 (42968) | 0, 0 | fails 0, least margin 11.87 % (11.86) |
| drift | ss | 1.1 | 0.9 | 51 | 53512 (60040) | 0, 0 | 0, 2.94 % (2.92) |
| drift | ss_cold | 1.1 | 0.9 | 51 | 53512 (60040) | 0, 0 | 0, 2.94 % (2.92) |
| drift | ff | 1.3 | 1.1 | 43 | 71835 (56840) | 0, 0; two band-7 preset runs once at a finer step (a period under 50 steps) | 0, 6.47 % (6.45) |

No log of these runs holds "timestep too small" (none used the 99.9 % allowance of bench/ngrun.py).
div, buffer at ss, and a first buffer run at tt before the ring decks' step bound (45.35 / 54.53 %)
took S10's Newton iteration counts, so S10 reran nothing there. The model and the ring bench took
fewer at ss_cold and ff (and the model at tt), where S10's longer steps stopped and a rerun pays a
second run, and more where the bound is below S10's steps (ring at tt and ss, model at ss). The
model's jitter at ss moved by 0.3 % (the snapshot from the op at 2.5 ps); lock times, N that fail,
far-end and re-lock figures equal S10's at every corner.

Still rerun, outside this fix:
- the buffer bench's seeded runs whose operating point fails start again from the next of four
  starts (notes/buffer-seeded-op.md): ngspice reports those as "Transient op failed, timestep too
  small", and the sign-off does not see them either (1 at ss_cold, 15 at ff here);
- at ff the ring and drift benches' first band-7 preset runs (before the step is set from their
  frequency) came out under 50 steps a period at 2.7 ps and ran once more at 2.2 ps; not a stop,
  now printed in the log.

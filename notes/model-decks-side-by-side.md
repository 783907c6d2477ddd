# model bench: independent decks side by side

Status: landed (bench/ngrun.py, commits d85ba04 and da5a862). GODWIT_NPAR sets the
ngspice processes at once (default 2); each is one ngspice thread (.spiceinit).

What was slow: the model bench ran its 44 deck runs (40 decks; clamps three times, bias_dc and
bias_pt twice) one after the other, 6.9..10.0 min wall a corner in S11, though most of them take
nothing from each other.

## What runs beside what

Groups in the order the bench runs them; `|` separates decks that run at once, `->` a chain.

| stage | decks |
|---|---|
| ring, first | vpre \| bias_dc \| clamps |
| ring, presets | presets07 -> presets \| (vbp_lo \| vbp_0 \| vbp_hi, only with a push current; the bench passes none here) |
| ring, bands | one band`b` a band chosen for N = 8..16, all at once |
| usable range | clamps, alone |
| chain A, blocks | clamps -> (bias_pt -> pfd -> bias_pt -> win \| pump_dc \| (bias_dc \| bias_ns) -> bias_ac_0..8 at once \| ilock_dc) |
| chain A, reach | vbp_lo \| vbp_0 \| vbp_hi |
| chain A, jitter | jit_snap1_op -> jit_snap1 -> jit_snap2 -> jit_isf -> (jit_stage -> jit_lines_op -> jit_lines -> jit_pumpy \| jit_obuf_op -> jit_obuf) |
| chain B | band`b16`_wide -> supply_op -> supply, beside the whole of chain A |

## Why the figures cannot change

| hazard | why it holds |
|---|---|
| a deck built from a result beside it | every deck's text is made from results of stages before its group (V_PRE, the bias curve, the presets, the usable range, the blocks) |
| shared state | ctx.ring_step is written by presets alone (1/(50 x 12 GHz), then from band 7's frequency) and read by the ring decks of presets, of the bands and of band_wide, all after it; vbp_excursion beside presets does not read it; the jitter and supply decks set their own steps |
| two decks writing one file | ngrun._claim: a run's deck, log and wrdata files are held by its task until its whole group has ended; a run beside it that would write one fails the bench (SimError), whether or not the two overlap in time. The names above are distinct within every group |
| the order of results | side_by_side returns the results, and raises the first error, in the order given, after every call has ended |
| tallies | CPU, simulated time and Newton iterations added under one lock; simulated time summed in attoseconds, so bench_sim_ns does not depend on which run ends first |
| ngspice past the bench | an error in one branch waits for the others' runs to end; signoff runs the bench in its own process group and stops the group; stopped while waiting (a signal), side_by_side kills every live ngspice and starts none after |

Only the CPU figures (cpu_min, meas_cpu_min, jitter_cpu_min, supply_cpu_min, bench_cpu_s) move
from run to run, as CPU does on a loaded machine (about ±30 %).

Tests: bench/tests/test_ngrun.py, 13 tests on a stand-in ngspice (slots, order, meters, exact
simulated-time sum, clashes overlapping, after the other ended and nested, rewrites in turn,
errors beside, stop, .spiceinit). `python3 -m pytest -q model/tests bench/tests`: 82 passed
(2026-12-23).

## Runs

Side by side: `GODWIT_NPAR=2 signoff sim signoff/godwit.toml model --corner C --out
build/signoff/mod-C -j 1`, 2026-12-23, the four corners one after another, on the working tree
of d85ba04 (files marked busy only while their run lasted; the claims above came after), a
machine loaded by other benches (load about 8 on 8 cores). One at a time, same decks: the runs
of 2026-12-22 in the note on benches' reruns of stopped transients. S11: the datasheet, section
Bench times (8 cores, the machine to itself). CPU and wall as the bench printed them.

| corner | S11 CPU / wall (min) | one at a time CPU / wall (min) | side by side CPU / wall (min) | Newton iterations, side by side (one at a time; S11) |
|---|---|---|---|---|
| tt | 6.7 / 7.9 | 8.1 / 8.1 | 7.4 / 4.1 | 419133 (419133; 485028) |
| ss | 5.7 / 6.9 | 7.9 / 7.9 | 8.3 / 4.8 | 399871 (399871; 367325) |
| ss_cold | 5.9 / 7.1 | 7.5 / 7.6 | 8.2 / 4.9 | 345472 (345472; 389815) |
| ff | 8.9 / 10.0 | 8.8 / 8.9 | 11.6 / 7.3 | 550861 (550861; 622068) |

Every figure is that of the runs one at a time with the same decks: the same Newton iterations
and simulated time at every corner, and fN, ζ (N = 8, 16), jitter and the supply step as
printed there (tt 12.87 / 12.68 MHz, 0.7709 / 0.7539, 4.041 ps, 21.70 ps; ss 10.30 / 10.22,
0.8273 / 0.8227, 4.874, 43.55; ss_cold 14.14 / 13.30, 0.8607 / 0.7731, 4.228, 22.84; ff 13.88 /
14.03, 0.8774 / 0.8517, 3.150, 9.424). Against S11 the figures differ where the ring, edge and
jitter decks' steps changed after it (the note on benches' reruns of stopped transients, L9):
ζ by up to 0.07 %, jitter by up to 0.3 % (tt 4.041 against 4.042 ps, ss 4.874 against 4.861,
ss_cold 4.228 against 4.233, ff 3.150 against 3.157), the supply step at ff 9.424 against 9.44 ps,
and the step-fit agreement, limit sum and supply pushing in their fourth digit; fN, the lock,
re-lock, far-end and N-that-fail figures are S11's.

The code as landed (da5a862), tt: `GODWIT_NPAR=2 signoff sim signoff/godwit.toml model --corner tt
--out build/signoff/mod-tt-final -j 1`, 2026-12-23: 7.0 CPU-min, 3.9 min wall, 419133 Newton
iterations; its 47 wrdata files are byte for byte those of mod-tt, and every figure but the CPU
figures is mod-tt's. The same code one deck at a time, tt (`GODWIT_NPAR=1`, --out
build/signoff/mod-tt-one, 2026-12-23, 4 other ngspice processes on the machine at its start):
6.5 CPU-min, 6.5 min wall, 419133 Newton iterations, the 47 wrdata files and every figure but the
CPU figures again those of mod-tt.

## The fault cp_dac_mirror

The patch tests/faults/cp_dac_mirror.patch on a copy of this worktree (commit da5a862), the model
bench run there: `GODWIT_NPAR=2 signoff sim signoff/godwit.toml model --corner C --out
build/signoff/fault-C -j 1`, tt then ff, 2026-12-23, the copy deleted after. fn_n8 (9..16 MHz)
still fails, as in S11 (4 values from 14.31 to 19.81 MHz, 3 outside: the datasheet, section
Planted faults); the signoff command exits 1 on the rows missed.

| corner | fn_n8 (MHz) | fn_n16 (MHz) | ζ N = 8 / 16 | wall (min) | CPU (min) | Newton iterations |
|---|---|---|---|---|---|---|
| tt | 17.97 | 17.71 | 0.5520 / 0.5399 | 5.1 | 8.9 | 419135 |
| ff | 19.45 | 19.65 | 0.6262 / 0.6080 | 6.0 | 10.1 | 550856 |

The time in the comment above the fault in signoff/godwit.toml is these runs'; the fault's
earlier time there was 5.9..10.0 min a corner, one deck at a time (2026-12-22).

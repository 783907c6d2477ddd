# CI: the sign-off run over its CPU budget, and the floor of the settle bench

What failed: the sign-off run S2 (`.ci/run` on a clean clone of 6a2747c, 8 cores, 2026-12-21)
took 438 CPU-minutes (user) and 83 min wall; a 2-core machine would need well over CI's 120 min.

Where it goes (S2, each bench's own CPU figure; doc/datasheet.md, section Bench times):

| bench | runs | CPU-min |
|---|---|---|
| settle | 4 corners x N = 8, 16 (ff stopped early in S2) | about 260 |
| loop | tt, N = 8 and 16 | 70 |
| ring | 4 corners | 39 |
| model | 4 corners | 33 |
| div | 4 corners | 28 (ss_cold stopped early) |
| drift | 4 corners | 12 |

Analysis: the transistor runs that the locked rows name cost more than the budget by themselves.
The whole transistor deck runs at about 6..7 CPU-s a simulated ns (2.5 ps steps; a BSIM-CMG
device evaluation dominates, about 400 devices). The settle bench's whole-deck part is five
ten-cycle runs at N = 16 and two at N = 8 (rows lock_check, agree_short, spur), with the hold and
trim passes about 330 ns a corner: about 36 CPU-min a corner, 145 for the four. The whole loop at tt
(rows locks_tt, power), from a preset start to the lock flag at N = 8 and 16, is about 0.5 us: 70
CPU-min. These two alone are about 215 CPU-min, before the settling runs (about 25 a corner) and
the block benches.

Attempts:

| # | what | figure | result |
|---|---|---|---|
| 1 | stepped ring runs (notes/ring-bench-stepped.md); settling run stopped 32 cycles after the lock flag; loop length from the model's lock time | ring 7..12 CPU-min a corner; S2 438 CPU-min | kept; still over |
| 2 | KLU on the whole deck (scratch, ff, 3 ns from an op) | 23.3 against 31.0 CPU-s | refused the decks' uic starts ("KLU mode cannot create a new element ... for .ic"): not used |
| 2 | longer steps in the settling run (scratch, tt, 40 ns) | 5 ps: 32.6 against 50.9 CPU-s; 10 ps stops at once | 5 ps stops at the injection cut (notes/settle-timestep.md): not used |
| 2 | gear at 2.5 ps (scratch, ff whole deck) | - | stops where trap stops |
| 3 | settling run 30 cycles after the step, not 40 (settled by cycle 16 at every corner) | 40 ns a corner at N = 16, about 1.2 CPU-min | kept |
| 3 | REF source edges 30 ps into the kit buffer, not 20 ps: every ten-cycle run at ff had stopped at a REF fall and rerun at 1.25 ps | whole deck at ff, N = 16: 47.8 CPU-min with the reruns (notes/settle-ff-ref-edge.md) | kept |
| 4 | settle: whole-deck time cut to what the rows judge (K7; below) | whole deck 255.5 ns a corner at tt against about 350; settle at tt 29.3 + 18.8 CPU-min (N = 16 + 8, a loaded machine) against 55.2 + 28.5 in S4 | kept |

Left: the budget stays missed (pending ci-budget) with its best figure from the latest sign-off
run. Within the limits file's runs it can only be met by a faster simulator or device model, or
by a machine with more cores (wall time).

Sign-off runs after the attempts (`.ci/run` on clean clones, 8 cores, 2026-12-21): S3 (029840e)
366 CPU-minutes (user) and 57 min wall; S4 (6e1911e, the same figures to the digit) 533
CPU-minutes and 77 min wall, the settle bench 344 of them, loop 78, div 36, model 34, ring 33,
drift 7 (each bench's own CPU figure). The work was the same (figures equal to the digit), so
the 45 % more CPU in S4 is the machine's speed between the two runs (not measured further).

## Attempt 4: the settle bench's whole-deck time (K7)

The cost is simulated time times devices: device evaluation is 92 % of a whole-deck run, options
move it by under 8 % (the design review, section Review of the corners landing, K7). S4 did not
tally simulated time; from its run lengths (an 8 ns hold, trim passes of 4.5 ns, a 1.3 ns REF
delay pass, seven ten-cycle runs with 0.6..4.6 ns of free running each before the PFD's enable)
it was about 350 ns a corner. What changed:

| change | saves a corner |
|---|---|
| the +-1 ns injection runs judged over three cycles, not ten | about 60 ns |
| N = 8 untrimmed: its rows are judged on differences of runs that share their start | the N = 8 trim passes (9..14 ns) |
| each run starts from a point of its start pass 0.6 ns before its first edge, not from the pass's start (restart without uic: notes/settle-restart-uic.md) | about 2 ns a run |
| the hold gives the REF buffer's delay (one REF pulse) and the first trim step | 1.3 ns a N and, mostly, one trim pass |
| the settling run 26 cycles after the step, not 30 (behavioural ring, not whole deck) | 16 ns of settling run |

`reltol=5e-3 vntol=1e-4` (the offset and kick runs) where a check passes: the start pass's last
1.5 ns again from its state with them, every CKOUT and FB edge within 0.5 ps of the default run.
Measured: 0.004..0.12 ps (tt, ss, ff; N = 8 and 16), 4..5 % fewer Newton iterations a run.

The floor, a corner (figures: `signoff sim signoff/godwit.toml settle --corner ff --at ndiv=16`
and `--corner tt --at ndiv=8`, 2026-12-21, the cells of branch h13-settle; each run's simulated
time is in the bench's log):

| N | run | serves | length (ns) |
|---|---|---|---|
| 16 | hold | power-up with VCTRL held at the settling run's locked level; REF buffer's delay; first trim step | 8.00 |
| 16 | trim passes | start frequency within 0.05 % (offset-free run; agree_short's model start); an FB edge 1.62 ns in or later | 5.80 each, 1 or 2 |
| 16 | check_relaxed | the relaxed options' check | 1.50 |
| 16 | wd_+0ps | spur, power; lock_check (counts, stops) | 40.75 |
| 16 | wd_+30ps, wd_-30ps | agree_short; lock_check (sign, counts, stops) | 40.75 + 40.81 |
| 16 | wd_+1000ps, wd_-1000ps | lock_check with injection armed: the kick, two corrections, and 10 ns after the kick, as a stop is judged | 12.90 + 13.88 |
| 8 | hold | power-up with VCTRL held; REF buffer's delay; the start of its runs | 8.00 |
| 8 | check_relaxed | the relaxed options' check | 1.50 |
| 8 | wd_+30ps, wd_-30ps | lock_check (sign, counts, stops) | 40.75 + 40.81 |

Sum: 164.4 + 91.1 = 255.5 ns with one trim pass, 261.3 ns with two. The ten-cycle runs are 203.9
of it (the rows name ten cycles), each start pass at least one FB period plus its lead.

At tt the settle bench took 29.3 + 18.8 CPU-min (N = 16 and 8, above): four corners at that rate
are about 190 CPU-min against S4's 344 (an estimate from one corner on a loaded machine; no
sign-off run made). The other benches are unchanged, so the sign-off run stays over its budget.

## Sign-off run S5 (after attempt 4)

`.ci/run` on a clean clone of 9718ade (2026-12-21, 8 cores, empty HOME): SIGNOFF OPEN, 37 min
26 s of wall time, 264 CPU-minutes (user), every built row met. Each bench's CPU, wall and simulated
time is in the datasheet, section Bench times. Against S4 (533 CPU-minutes, 77 min wall):

| bench | S4 CPU-min | S5 CPU-min | S5 whole deck a corner (ns) |
|---|---|---|---|
| settle | 344 | 169 | 255.5 (ss, ss_cold), 261.3 (tt, ff: two trim passes) |
| loop | 78 | 31 | 258 (N = 16), 206 (N = 8) |
| model | 34 | 25 | - |
| div | 36 | 19 | - |
| ring | 33 | 15 | - |
| drift | 7 | 4 | - |
| pump | - | 1 | - |

The settling run with the phase step now runs at 1.25 ps a step (notes/settle-fine-step.md), about
18 CPU-min a corner at N = 16 of the settle bench's 28..30.

The architecture's budget, under 90 min of wall time on 8 cores, holds (37 min). A 2-core machine
would need at least 264 / 2 = 132 min, over CI's 120: the whole-deck runs that the locked rows name
(about 93 CPU-min in S5: settle 62, loop 31) and the settling runs (about 96) are the floor.
The settle bench's whole-deck target, 260 ns a corner, is missed by 1.3 ns at tt and ff, where the
start frequency took a second trim pass (pending settle-whole-deck-time).

S10 (`.ci/run` on a clean clone of abff425, 2026-12-22, the machine to itself): 92 min wall, 583.5
CPU-minutes, over the 90 minutes. The benches' Newton iteration counts equal S9's run for run
(loop at tt, N = 8: 568006 both; settle at ss_cold, N = 16: 2114462 both), while the CPU time an
iteration is about 1.55 times S9's (ring at tt 351 s against 210 s, loop 1767 s against 1086 s):
the host, not the design. The long pole is the settle bench at N = 16 (72 min wall at ss_cold,
70 at tt), then the faults check (10 min, the flow's fault run the longest). Cutting the settling
runs' simulated time is the remedy (pending signoff-wall-time and settle-whole-deck-time).

## Sign-off run S11 (2026-12-23)

`.ci/run` on a clean clone of 245acb1, 8 cores, the machine to itself: 89 min wall (5346 s), 486
CPU-minutes of user time; the spec checks 61 min, the faults 28 min. The fifth fault
(cp_dac_mirror, aimed at the model bench) ran its four model runs one after another, 6..9 min each
(build/signoff/godwit/faults/cp_dac_mirror/run); the settle bench at tt, N = 16 took 48.7 min wall,
against 69.8 in S10 (the same runs; a faster host). The benches' own CPU in all: 423.9 min
(doc/datasheet.md, section Bench times). Within the 90-minute target by one minute: the pending row
stays.

## The settle bench with the spur read at rest (2026-12-23)

`signoff sim signoff/godwit.toml settle --corner C --out build/signoff/s16-C -j 1` (C = tt, ss,
ss_cold, ff; N = 16 then 8; 0.15 fF; 2026-12-23), the bench of commit 06c8351: the run at rest
(9..17 cycles; note "settle: the spur read from a loop not at rest"), the settling runs at 1.2
and 2.4 ps (note "settle: the settling run stopped at a logic output"), no rerun. The four ran
side by side with 4..8 ngspice processes on 8 cores, so CPU is compared by Newton iterations
(S11: Godwit-clock datasheet, section Bench times).

| corner | N | whole deck (ns) | S11 | simulated (ns) | CPU (min) | wall (min) | Newton iterations | S11 |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 185.0 | 170 | 738.6 | 43.0 | 43.1 | 1208850 | 2009111 (51 ps rerun) |
| tt | 8 | 91.06 | 91 | 573.3 | 14.5 | 14.6 | 582298 | 645210 |
| ss | 16 | 201.0 | 164 | 747.9 | 36.4 | 36.6 | 1206840 | 1110483 |
| ss | 8 | 91.06 | 91 | 605.5 | 22.0 | 22.1 | 599993 | 557185 |
| ss_cold | 16 | 190.8 | 164 | 776.7 | 37.7 | 37.9 | 1259087 | 2114462 (51 ps rerun) |
| ss_cold | 8 | 91.06 | 91 | 554.8 | 20.8 | 20.9 | 556862 | 595602 |
| ff | 16 | 169.0 | 212 (reruns) | 695.8 | 50.3 | 50.5 | 1353603 | 1349161 |
| ff | 8 | 91.06 | 91 | 563.7 | 19.4 | 19.5 | 712901 | 789474 |

Whole-deck time at N = 16: 169.0..201.0 ns a corner (before S11 164.4..211.7; attempt 1
190.8..249.0); with N = 8, 260.1 (ff) to 292.1 ns (ss) a corner against the 260 ns target
(pending settle-whole-deck-time). A corner's bench, both N one after the other: 57.7 (tt), 58.7
(ss), 58.8 (ss_cold) and 70.0 min (ff) of wall time on this loaded machine. With no settling run
rerun at 51 ps, tt and ss_cold at N = 16 took 40 % fewer iterations than in S11; ss took 9 % more.
At 0.3 fF, N = 16 (`signoff sim signoff/godwit.toml settle --corner C --at ndiv=16 --at
cwire=0.3e-15 --out build/signoff/s16w-C -j 1`, 2026-12-23) the run at rest took more cycles
(note "settle: the spur read from a loop not at rest"): whole deck 185.0 (tt, 13 cycles), 238.8 (ss, 25
cycles) and 217.0 ns (ss_cold, 21 cycles); bench CPU and wall 34.8 and 35.1 (tt), 37.9 and 38.1 (ss), 39.5
and 39.7 min (ss_cold).

## Sign-off run S12 (2026-12-23)

`.ci/run` on a clean clone of 75059c4, 8 cores, three settle bench runs at 0.3 fF (notes of the
spur read at rest) sharing the machine for its first 11 to 19 minutes: 102 min wall (6102 s), 601
CPU-minutes of user time; the spec checks 82 min (4915 s), the faults 20 min (1178 s, against 28 in
S11: cp_dac_mirror's model runs two decks at once). The benches' own CPU in all: 524.9 min
(doc/datasheet.md, section Bench times), against 423.9 in S11; the machine ran 9 to 15 ngspice
processes on 8 cores for most of the spec phase (the model, buffer and pfdcp benches two each),
and the same decks' Newton iterations fell (settle tt at N = 16: 1208850 against 2009111).

The long pole (signoff's own start times, from each bench folder's command log):

| bench | corner | started (min into the run) | wall (min) | ended |
|---|---|---|---|---|
| ring, model | four corners | 0 | 8..13.6 | 13.6 |
| settle | ff, N = 16 | 13.6 | 61.3 | 74.9 |
| settle | tt, ss, ss_cold, N = 16 | 8..11 | 46.8..48.5 | 55..60 |
| loop | tt, N = 16 and 8 | 28 | 37..38.6 | 66..67 |
| flow | tt | 69.4 | 12.5 | 81.9 |

The settle bench at ff, N = 16 sets the spec phase: it starts after the model bench at ff and runs
61 min beside other benches (50.5 min in its run of the same day with fewer beside it). The flow
bench, last in the list, starts only when a slot frees at 69 min. Not within the 90-minute target:
pending signoff-wall-time. Levers not yet tried: the settle bench's whole-deck time (pending
settle-whole-deck-time), and fewer processes than cores while the long settle runs go.

## Sign-off run S13 (2026-12-23)

`.ci/run` on a clean clone of 98b8403, 8 cores, the machine to itself: 79.4 min wall (4764 s), 508
CPU-minutes of user time; the spec checks 65 min (3903 s), the faults 14 min (852 s). The
benches' own CPU in all: 445.8 min (doc/datasheet.md, section Bench times), against 524.9 in S12
with other runs beside it; every deck's simulated time and Newton iterations equal S12's.

| bench | corner | started (min into the run) | wall (min) | ended |
|---|---|---|---|---|
| model | ff | 0.2 | 8.0 | 8.1 |
| settle | ff, N = 16 | 8.1 | 51.1 | 59.3 |
| loop | tt, N = 16 | 22.0 | 32.8 | 54.8 |
| flow | tt | 55.6 | 9.7 | 65.3 |

Within the 90-minute target: the row signoff-wall-time is gone from signoff/pending. The settle
bench at ff, N = 16 still sets the spec phase; with other runs on the machine (S12) the run took
102 min.

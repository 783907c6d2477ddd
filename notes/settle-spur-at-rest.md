# settle: the spur read from a loop not at rest

Status: the bench of attempt 2 below is on this branch (commits aee998e, 41d8ac5, 06c8351) and
was run as a whole bench at every corner at N = 16 and 8 (section Runs of attempt 2). Attempt 1
was kept as a patch, notes/attempts/l3-settle-spur-at-rest.patch (against commit d65fa50), not
landed because its tt bench run and every N = 8 run were not made on it, and its whole-deck time
a corner rose by 5..85 ns with the sign-off run already over its wall-time target.

What failed: row spur (N = 16) was read over the last 8 of the 10 REF cycles of the offset-free
run wd_+0ps, started from a free-running trim pass in which VCTRL had just been moved while VBN,
the pumps' and injection's 20 ns low-passes of VBP and the replica loops sat at the hold's level
(notes/settle-spur-start.md): the figure moved about 6 dB with the start alone, against 1.45 dB
of margin at ss (the design review, section Review of the logic and margins landing, L3). Sign-off
run S10 (clean clone of abff425, 2026-12-22): tt -46.0, ss -36.45, ss_cold -63.93, ff -67.23 dBc;
at 0.3 fF (doc/wire_load.md) ss -24.54, ss_cold -30.53 dBc. The old bench printed no drift.

Causes (scratch runs of bench/settle.py's decks at tt, ss and ff, N = 16, from S10's locked
VCTRL and static offset, 2026-12-22, and the bench runs below):
- the trim passes ran free: VBN lags VCTRL through the bias amplifier, and the 20 ns low-passes
  and replica loops took the hold's level into every run;
- the bottom plates of the ring's band capacitors that are off float and pump up for
  microseconds from the hold's start (notes/jitter-isf-floating-plates.md): at ss the same trim
  pass read 4.001438 GHz from the hold's end as it was and 3.999398 GHz with the plates lifted
  (0.05 %), and four passes without the lift did not trim to 0.005 %;
- 0.05 % of start frequency is 2 ps of phase a REF cycle;
- in lock the ring runs faster at a given VCTRL than free running (VBP's mean under the pulses):
  at ss VCTRL rose 0.17 mV over the 29 cycles of the run at rest below, and the phase error
  swung from its start at the settling run's static offset (+0.94 ps) to -1.70 ps at cycle 4 and
  back to +0.36 ps, the whole deck's own rest.

Fix (bench):

| change | serves |
|---|---|
| trim passes hold VCTRL at their level; each starts from the last one's end with every node of bias, cp, ilock and lf moved by the change of their idle operating point (.op) between the two levels | VBN and the low-passes at the trimmed VCTRL |
| the ring's nodes that dip more than 20 mV below ground over the hold's last ns lifted so that their lowest point is 0 V (as model/noise.py) | the ring's frequency settled |
| trimmed to 0.005 %; the first step on K_V at V_PRE, the later on the slope from the hold to the first pass | start frequency |
| the run at rest: 9 cycles, then on by 4 at a time, each part from every node at the last one's end (REF low, PFD idle), while the phase error's spread over the last 8 REF cycles (spur_drift_ps) exceeds 0.2 ps; the bench fails past 33 cycles | a spur read at rest |
| spur and power over exactly 8 REF cycles from the window's first REF edge | no leakage of a part cycle into the f_REF bin |

The bound: -35 dBc at 4 GHz is 1.41 ps of CKOUT's time error at f_REF; 0.2 ps is a seventh of it.

Runs (`signoff sim signoff/godwit.toml settle --corner C --at ndiv=16`, the patch,
2026-12-22; the spur at each check of the run at rest from the bench's log):

| corner | S10 spur (dBc) | spur at 9, 13, 17, 21, 25, 29 cycles (dBc) | drift at those (ps) | spur, drift, cycles now |
|---|---|---|---|---|
| tt | -46.0 | -66.95, -59.17, -55.24, -54.01 | 0.431, 0.620, 0.323, 0.101 | -54.01 dBc, 0.101 ps, 21 |
| ss | -36.45 | -60.83, -54.44, -50.76, -49.43, -48.86, -48.55 | 0.993, 1.442, 0.866, 0.386, 0.213, 0.117 | -48.55 dBc, 0.117 ps, 29 |
| ss_cold | -63.93 | -71.91, -70.98 | 0.580, 0.162 | -70.98 dBc, 0.162 ps, 13 |
| ff | -67.23 | -50.12, -45.43, -44.03, -43.56 | 1.678, 1.029, 0.274, 0.109 | -43.56 dBc, 0.109 ps, 21 |

Read after 9 cycles, the spur is 6.6..12.9 dB under its value at rest; the old start read tt 8.0
and ss 12.1 dB over it and ff 23.7 dB under it. Every run above went through without a stop
or a rerun of a whole-deck run; lock_check 0 at each; agree_short 2.99 (tt), 3.20 (ss), 2.87
(ss_cold), 9.98 % (ff; S10: 2.40, 2.13, 2.85, 7.44).

The tt and ss_cold rows are the bench's whole-deck part alone (a scratch driver calling the
bench's whole_deck_runs on this corner's measured blocks, from the locked VCTRL and static
offset that the bench runs of the same day printed: tt 0.236767 V, -0.486124 ps, ss_cold
0.219967 V, -1.75216 ps; tt's first 9 cycles equal that run's to the digit): the tt bench run,
made before the cap was raised from 17 cycles to 33, failed at 17 cycles with a drift of 0.323
ps, and the ss_cold bench run was ended after its settling run (its whole-deck part was code
without the plates' lift). The ss and ff rows are bench runs whose settling run took the logic's
clock to output at 51 ps (notes/settle-logic-output-stop.md), so their locked VCTRL and static
offset differ a little from the landed bench's.

Cost: the run at rest took 13..29 cycles where the old run took 10, and a second trim pass is
now the rule. Whole-deck simulated time a corner at N = 16: tt 217.0 ns (S10: 170.2), ss 249.0
(164.4), ss_cold 190.8 (164.4), ff 217.0 (211.7 with two reruns; notes/ci-budget.md); the start is settled but not at the loop's rest in lock, which lies 0.1..0.2 mV of VCTRL
and 1..2 ps of phase from the free-running trim and the settling run's offset. Left: a start
nearer that rest (the trim's target moved by the in-lock shift, the phase from the whole deck's
own rest) would let the run at rest meet its bound sooner.

## Attempt 2: the run at rest started at the loop's level in lock

Change (bench): the run at rest starts from the trimmed pass with VCTRL, and every node of bias,
cp, ilock and lf with it (settled, as the trim passes), moved from the free-running level by the
in-lock shift read off the settling run's ring stand-in: the stand-in's frequency at the idle
operating point of the locked VCTRL, less N f_REF, over its slope over 1 mV of VCTRL (figure
rest_shift_mv). The 0.2 ps drift bound, the 4-cycle parts and the 33-cycle cap stay. The settling
run's largest step is now 1.2 ps (notes/settle-logic-output-stop.md), so its locked VCTRL and
static offset, from which the run at rest starts, differ a little from attempt 1's.

## Runs of attempt 2

`signoff sim signoff/godwit.toml settle --corner C --out build/signoff/s16-C -j 1` (C = tt, ss,
ss_cold, ff; N = 16 and 8 one after the other; 0.15 fF; 2026-12-23), the bench of commit
06c8351; the spur at each check of the run at rest from the bench's log. No run stopped, none
was rerun (no "timestep too small" in any log).

| corner | S11 spur (dBc) | rest_shift_mv | trim passes | spur at 9, 13, 17 cycles (dBc) | drift at those (ps) | spur, drift, cycles now | attempt 1 |
|---|---|---|---|---|---|---|---|
| tt | -46.0 | 0.026 | 2 | -56.07, -54.87 | 0.225, 0.177 | -54.87 dBc, 0.177 ps, 13 | -54.01, 0.101, 21 |
| ss | -36.45 | 0.100 | 2 | -48.17, -48.99, -49.35 | 0.574, 0.279, 0.102 | -49.35 dBc, 0.102 ps, 17 | -48.55, 0.117, 29 |
| ss_cold | -63.93 | 0.005 | 3 | -71.01, -71.55 | 0.679, 0.160 | -71.55 dBc, 0.160 ps, 13 | -70.98, 0.162, 13 |
| ff | -67.23 | 0.077 | 2 | -44.11 | 0.180 | -44.11 dBc, 0.180 ps, 9 | -43.56, 0.109, 21 |

The same runs' other rows at N = 16:

| corner | static offset (ps) | agree_short (%) | lock_check | agree_settle (%) | power (mW) | whole deck (ns) |
|---|---|---|---|---|---|---|
| tt | -0.469 | 2.97 | 0 | 10.91 | 1.236 | 185.0 |
| ss | +0.952 | 3.21 | 0 | 8.26 | 0.794 | 201.0 |
| ss_cold | -1.759 | 2.80 | 0 | 12.90 | 0.820 | 190.8 |
| ff | +1.074 | 10.01 | 0 | 17.41 | 1.832 | 169.0 |

The start at the loop's level in lock met the bound in 9..17 cycles where attempt 1 took 13..29;
the spur moved 0.5..0.9 dB from attempt 1's at each corner. ff is 8.9 dB inside the row's
-35 dBc, the thinnest margin; S11 read it 23.1 dB lower from a start not at rest. At ff and tt the
phase error over the last eight cycles still moves one way, 0.011..0.035 ps a cycle (ff
+0.800..+0.980 ps, tt -0.705..-0.528 ps): a spread under the bound, not a flat rest.

N = 8 has no run at rest (the spur row is at N = 16 only): hold, the relaxed options' check and
the +-30 ps pair, untrimmed. The same runs at N = 8, each settling run at 2.4 ps a step:

| corner | lock flag (us) | locks (ps) | start frequency (%) | lock_check | whole deck (ns) |
|---|---|---|---|---|---|
| tt | 0.216 | 0.526 | -0.281 | 0 | 91.06 |
| ss | 0.248 | 1.355 | -0.408 | 0 | 91.06 |
| ss_cold | 0.192 | 1.887 | -0.024 | 0 | 91.06 |
| ff | 0.216 | 1.480 | -0.124 | 0 | 91.06 |

## Runs of attempt 2 at 0.3 fF

`signoff sim signoff/godwit.toml settle --corner C --at ndiv=16 --at cwire=0.3e-15 --out
build/signoff/s16w-C -j 1` (2026-12-23), the bench of commit 06c8351; before: Godwit-clock: margins
with doubled wire loads, spur rows (the same command on c4a8b7d, 2026-12-22). No run stopped, none
was rerun.

| corner | before (dBc) | rest_shift_mv | trim passes | spur at 9, 13, 17, 21, 25 cycles (dBc) | drift at those (ps) | spur, drift, cycles now |
|---|---|---|---|---|---|---|
| tt | -41.19 | 0.011 | 2 | -69.94, -70.86 | 0.669, 0.138 | -70.86 dBc, 0.138 ps, 13 |
| ss | -24.54 | 0.123 | 3 | -49.34, -50.24, -50.23, -49.83, -49.56 | 0.861, 0.271, 0.201, 0.246, 0.104 | -49.56 dBc, 0.104 ps, 25 |
| ss_cold | -30.53 | -0.007 | 2 | -65.83, -65.31, -68.14, -68.42 | 0.775, 0.259, 0.209, 0.115 | -68.42 dBc, 0.115 ps, 21 |
| ff | -54.44 | not run | | | | |

| corner | static offset (ps) | agree_short (%) | lock_check | agree_settle (%) | whole deck (ns) | CPU, wall (min) |
|---|---|---|---|---|---|---|
| tt | -1.685 | 2.51 | 0 | 12.66 | 185.0 | 34.8, 35.1 |
| ss | +0.440 | 4.57 | 0 | 3.46 | 238.8 | 37.9, 38.1 |
| ss_cold | -3.143 | 4.61 | 0 | 26.93, missed | 217.0 | 39.5, 39.7 |

Read at rest, the spur at 0.3 fF meets -35 dBc at ss and ss_cold by 14.6 and 33.4 dB, where the
start from a trim pass read it 10.5 and 4.5 dB over the limit. Band search chose band 6 at tt (5
at 0.15 fF) and 7 at ss and ss_cold (as at 0.15 fF). At ss the phase error passed its low point at
cycle 11 (-0.493 ps), rose 0.31 ps to cycle 22 and turned down again by cycle 25: a slow swing,
which the check at 17 cycles read 0.201 ps, just over the bound. agree_settle at ss_cold stays
missed at 0.3 fF (26.74 % before, 26.93 % now): the settling run, not the run at rest. ff at 0.3 fF
is left to run (its N = 16 bench took 50.5 min of wall time at 0.15 fF).

# settle: the model and the settling run disagreed after the phase step (agree rows)

What failed: rows agree_settle (25 % at tt) and agree_overshoot (40 % at ss) in sign-off run S2
(clean clone of 6a2747c, 2026-12-21); first attempt.

Cause: the transistor loop rests at a static offset before the step (-8.7 ps at tt, +10.5 ps at
ss: leakage onto VCTRL, PFD and pump skews), which the model has no term for. The model was
started at the transistor's first error after the step (-48.6 ps at tt), so from its own rest at
0 ps it saw a step of 48.6 ps at tt and 29.5 ps at ss instead of 40 ps. The errors after the step,
tt (step_runs.csv of `signoff sim signoff/godwit.toml settle --corner tt --at ndiv=16`,
2026-12-21), ps:

| cycle | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 20 | 29 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors | -48.6 | -13.5 | -1.2 | -0.4 | -2.6 | -5.8 | -7.2 | -8.2 | -8.8 | -8.7 | -8.6 |
| model, as run | -48.6 | -3.6 | 9.2 | 9.9 | 7.3 | 4.5 | 2.4 | 1.2 | 0.5 | 0.0 | 0.0 |

Relative to their own final values both overshoot about 21 % of the step they saw.

Fix (bench, attempt 2): the model starts at the transistor's error less the static offset (mean
of the eight errors before the step), so both see the same 40 ps from rest, and its sequence is
compared shifted by that offset; the bench prints the offset as static_offset_ps. Recomputed on
the settling runs' own data (scratch script on each run's settle.dat, the measurements redone,
2026-12-21):

| run | settle_err, before / after | overshoot_err, before / after |
|---|---|---|
| tt, settle run of this session's cells | 15.4 % / 7.7 % | 19.9 % / 1.2 % |
| ss, the settling run of S2 | 6.3 % / 18.8 % | 40 % / 18.6 % |

Then (attempt 3): the 2 % settling time is read where the error's distance from its final value
crosses the band, linearly between the last sample outside and the next (model/loop.py,
settle_metrics), not at the last sample outside: one REF cycle is 4 ns, 8 to 10 % of a settling
time, and a whole cycle moved on small changes (ff: 44 against 52 ns, 18.2 %). Recomputed the
same way on the settling runs of that day (`signoff sim signoff/godwit.toml settle --corner C --at
ndiv=16`, 2026-12-21; the measurements redone by a scratch script on each run's settle.dat):

| corner | settle_err | overshoot_err | static offset |
|---|---|---|---|
| tt | 11.5 % | 1.2 % | -8.7 ps |
| ss | 1.3 % | 14.3 % | -11.4 ps |
| ss_cold | 0.4 % | 13.8 % | -11.7 ps |
| ff | 12.6 % | 12.8 % | -5.9 ps |

Left: at ss the model is still more damped than the transistors (overshoot 17.8 % against
21.9 %, settling 76 ns against 64 ns). Likely cause, measured but not yet in the model: the bias
amplifier's pole. In the model VBN and VBP's replica level follow VCTRL at once; in the cells they
lag, most at ss, 125 C (scratch AC of bias with ring, pumps, lf and ilock as loaded in the loop,
VCTRL at V_PRE, the cells of commit bf0898a, 2026-12-21):

| corner | VBN / VCTRL at 1 MHz | at 20 MHz | at 100 MHz |
|---|---|---|---|
| tt | 0.874, -0.7 deg | 0.852, -12.9 deg | 0.574, -49 deg |
| ss | 0.933, -1.1 deg | 0.873, -20.6 deg | 0.439, -62 deg |

(phase against the DC inversion.) The loop crosses over near 20 MHz, so the transistor loop loses
about 8 degrees more at ss than at tt, as the overshoot shows. Next: a first-order lag of the
bias's state behind VCTRL in the model, its pole from this AC measurement at each corner.

# loop: locks_tt missed at N = 16 by the first cycle the lock detector counted

What failed: row locks_tt read 51.9 ps at tt, N = 16 (limit 50 ps; N = 8: 30.9 ps) in sign-off run
S3 (`.ci/run` on a clean clone of 029840e, 2026-12-21); S2 had 42.6 ps.

The phase error at the PFD over the run's last cycles (lock_cycles.csv of that run), ps:

| cycles before the flag | 38 | 37 | 36 | 35 | 34 | 33 | 32 | 31 | 30 | 28 | 24 | 16 | 8 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| error | -280 | -293 | -269 | -217 | -135 | -83 | -51.9 | -37.8 | -29.6 | -27.5 | -11.0 | -10.0 | -10.3 | -10.9 |

Cause: the bench stops at the lock flag and judges the 32 cycles that set it, as the issue asks.
The first of them is the first cycle the detector found inside its window, and the window at tt
is 50.2 ps (win bench, S3): the pulse-width test at the PFD counts an error measured 51.9 ps
between REF's and FB's mid-swing crossings. The row's limit equals the window, so the figure
sits at the window's edge whenever the loop comes in from far out (here from -290 ps after the
injection cut). The settle bench's 32 cycles after the flag read 11.1 ps at tt, N = 16 (S3).
The row asks for a loop that "reaches and holds lock" (the design review, section Review of the
corners landing, K6): the cycles that set the flag show that it reached lock, not that it holds it.

Fix (bench, K6): the run goes on eight REF cycles past the lock flag and the row is judged over
the run's last 32 cycles, so that the judged cycles are the loop holding lock; power over the same
32 cycles (whole REF periods). The run's cap is the lock flag's cap (the model's lock time + 32
cycles + 20 %, at most 80) plus eight, so a loop that locks at its cap still gets its eight
cycles. When the flag never rose, or rose too late for eight more, the bench prints the figures
as phase_err_unheld_ps and power_unheld_mw with a note, and no phase_err_ps or power_mw: the rows
then fail as not measured rather than pass on the cycles that set the flag.

After the fix: `signoff sim signoff/godwit.toml loop --corner tt --at ndiv=16 --out
build/signoff/loop.tt.16` (2026-12-21; this branch's cells with C1, C2 and the bias's Cc
returned to VDD as an uncommitted scratch edit (K2); the bench's new start, notes/loop-start-caps-on-vdd.md):

| figure | value |
|---|---|
| phase_err_ps (row locks_tt, the run's last 32 cycles) | 15.43 |
| the same run's 32 cycles that set the flag | 46.91 (the first of them, -46.9 ps) |
| held_cycles | 8 |
| lock_us, cut_us | 0.207, 0.111 |
| power_mw (row power) | 0.896 |
| preset_err_mv | 0.029 |
| run simulated, whole deck | 262 ns (flag at cycle 51 of 88 allowed) |
| bench CPU, wall | 21.0 min, 21.1 min (loaded machine) |
| Newton iterations, whole-deck run | 362033 (105685 points) |

The cycles past the flag hold -9.5 to -11 ps (the static offset of K1). Not run here: N = 8 (see
below if run), the corners other than tt (the row is tt only).

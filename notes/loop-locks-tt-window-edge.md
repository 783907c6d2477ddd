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

After the fix (2026-12-21, this branch): three runs. A and C ran with C1, C2 and the bias's Cc
returned to VDD as an uncommitted scratch edit (K2); B, `make lock` itself, ran the branch's cells
as committed (C1, C2, Cc on VSS). All three start as in notes/loop-start-caps-on-vdd.md.

- A: `signoff sim signoff/godwit.toml loop --corner tt --at ndiv=16 --out build/signoff/loop.tt.16`
- B: `make lock` (`signoff sim signoff/godwit.toml loop --corner tt --at ndiv=16`)
- C: `signoff sim signoff/godwit.toml loop --corner tt --at ndiv=8 --out build/signoff/loop.tt.8`

| figure | A: N = 16, K2 | B: N = 16 | C: N = 8, K2 |
|---|---|---|---|
| phase_err_ps (row locks_tt, the run's last 32 cycles) | 15.43 | 15.43 | 9.68 |
| the same run's 32 cycles that set the flag | 46.91 | 46.91 | 39.8 |
| held_cycles | 8 | 8 | 8 |
| lock_us, cut_us | 0.207, 0.111 | 0.207, 0.111 | 0.139, 0.043 |
| power_mw (row power) | 0.896 | 0.896 | not printed (N = 16 only) |
| preset_err_mv | 0.029 | 0.029 | 0.028 |
| whole deck simulated | 262 ns | 262 ns | 194 ns |
| Newton iterations, whole deck | 362033 | 362029 | 252105 |
| bench CPU, wall (loaded machine) | 21.0, 21.1 min | 32.3, 33.4 min | 20.5, 21.4 min |

The cycles past the flag hold -9.5 to -11 ps at N = 16 and about -9 ps at N = 8 (the static
offset of K1). With VDD held ideal, the rail C1 returns to makes no difference (A against B). The
earlier lock than in S4 (0.247 and 0.263 us) comes from the start: the pumps' replica loops now
start settled. Not run here: the other corners (the row is tt only). In C, `--at ndiv=8` also
moves row power to N = 8, where the bench prints no power: that row reads "not measured" there and
signoff sim exits 1; in the sign-off run the row stays at N = 16.

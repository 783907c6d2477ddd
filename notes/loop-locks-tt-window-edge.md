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
Fix: open, first attempt. Ways: a lock count that starts once the error is inside a narrower
window than the loss-of-lock one (the RTL of the next issue sets the count), or a window cell
narrower at tt while the window rows hold at ss.

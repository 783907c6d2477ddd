# model: jitter above 5 ps at slow transistors with small passives

What failed: `signoff sim signoff/godwit.toml model --corner ss --at rscale=0.8 --at cscale=0.8
--out build/crossings/model.ss_small_rc` (make crossings, commit ddd506a, 2026-12-22): jitter
5.235 ps against at most 5 (row jitter; the stretch 4 ps missed too). Sign-off run S8 gave at
most 4.861 ps (ss).

| figure (ps unless stated) | ss, S8 | ss, passives 0.8 |
|---|---|---|
| rms jitter, 10 kHz..100 MHz at 4 GHz | 4.861 | 5.235 |
| of it: ring | 4.148 | 4.636 |
| of it: bias | 2.374 | 2.292 |
| of it: pumps | 0.876 | 0.801 |
| of it: divider and buffer | 0.127 | 0.102 |
| fN, N = 16 (MHz) | 10.22 | 9.12 |

Cause (a reading of the estimate's parts, not separated further): the ring's share rises by
12 % while the others fall. The loop's bandwidth is 11 % lower (the note "model: ζ at N = 16
below 0.6 at slow transistors with small passives"), so less of the ring's noise is suppressed,
and 4 GHz sits in band 5, not 7, with band capacitors ×0.8.

Fix: open; no circuit changed by make crossings.

# ring: band caps on two stages of four gave unequal steps

What failed: the first band plan with steps of 1.25 (scratch runs on bench/ring.py's helpers, tt,
2026-12-21) kept the caps on stages 1 and 3 only: C_k = 3.8 fF x 1.25^(7-k), 2.0 fF fixed there and
3.25 fF on stages 2 and 4. The steps fell towards band 0:

| band step | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 |
|---|---|---|---|---|---|---|---|
| f ratio at V_PRE | 1.160 | 1.169 | 1.184 | 1.199 | 1.219 | 1.253 | 1.295 |
| period added per fF switched in (ns/fF) | 0.0054 | 0.0061 | 0.0070 | 0.0079 | 0.0090 | 0.0103 | 0.0116 |

Cause: with half the outputs slow, a fF added less period the more cap was already on. The switches
are not the cause: with ideal switches band 0 ran at 1.633 GHz against 1.756 GHz with the NMOS.
The same caps at half the value on all eight outputs gave band 0 at 0.986 GHz and 0.024..0.031 ns/fF,
nearly the same for every cap.

Fix (spice/ring.sp): band caps on all eight stage outputs (56 switches), sized from the measured
period per fF of each position; caps 6 and 7 sit above the 1.25 ratio since a fF counts less in the
fast bands (0.024 and 0.029 ns/fF against 0.031). Fixed load 2.7 fF sets band 7 at 6.1 GHz (tt).

| cap | C1 | C2 | C3 | C4 | C5 | C6 | C7 |
|---|---|---|---|---|---|---|---|
| fF (x cscale) | 5.2 | 4.15 | 3.33 | 2.67 | 2.17 | 1.8 | 1.69 |
| switch fins | 6 | 5 | 4 | 3 | 3 | 2 | 2 |

Result: the ring bench's presets and rows at the four corners are in notes/lf-vpre-tracking.md.

# win: window and loss-of-lock delays miss with doubled wire loads

What failed: `signoff sim signoff/godwit.toml win --corner ss --at cwire=0.3e-15 --out
build/signoff/h2.win.ss_cw2` (2026-12-21): t_win 74.97 ps (row 35..65) and t_lol 206.10 ps
(row 105..195), against 56.65 and 155.19 ps at cwire = 0.15 fF. At +100 ps of phase error INW read
1 and SPU was 12.8 ps wide. Only ss was run with doubled wire loads.

| figure, ss | cwire 0.15 fF | cwire 0.3 fF |
|---|---|---|
| t_win (ps) | 56.65 | 74.97 |
| t_lol (ps) | 155.19 | 206.10 |
| SPU width at +100 ps (ps) | 51.98 | 12.80 |
| t_cq (ps) | 53.3 | 72.9 |

Cause: each delay cell's node (n1, n2, n3) carries {cwire} beside the nfin = 3 gate it drives, so
0.15 fF more wire adds R x 0.15 fF, about 18 ps a cell at ss (R = 120 kOhm there). The premise of
the note "win: gate-delay cells spread too far over corners", a load of gate capacitance that does
not scale, holds only while the wire is small beside the gate.

Fix: the wire made a small share of each cell's capacitance. Each delay cell drives a 12-fin gate
(was 3) through 30 kohm (first cell) or 37 kohm (second and third; was 100 kohm each). The first
cell's R is lower because the XNOR's own delay counts once in t_win and once in t_lol. A buffer
between Xb and Rd1 was tried first and dropped: its two gate delays (about 15 ps) count in both
t_win and t_lol, so a cell could not give 50 and 150 ps together (t_win 51.5, t_lol 123.9 ps at
tt, 0.3 fF; at 0.15 fF the -100 ps case set OUTL, t_lol 111 ps). With 25 kohm unbuffered the
ratio was 2.6 (48.0 / 126.6 ps at tt).

`signoff sim signoff/godwit.toml win --corner C --at cwire=W` (2026-12-21), ps:

| corner | t_win 0.15 fF | t_win 0.3 fF | t_lol 0.15 fF | t_lol 0.3 fF |
|---|---|---|---|---|
| tt | 47.90 | 52.79 | 143.08 | 156.75 |
| ss | 52.96 | 59.17 | 158.43 | 175.61 |
| ss_cold | 50.06 | 56.00 | 150.71 | 167.50 |
| ff | 44.01 | 47.79 | 130.49 | 141.30 |

Every flag case of the win bench (in window at 0, out at ±100, loss of lock at +200 ps, EN = 0)
reads as before at tt, ss (0.3 fF) and ff.

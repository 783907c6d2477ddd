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

Fix, not made yet: make the wire a smaller share of each cell's capacitance: lower R and raise the
gate load in the same ratio, and buffer Xb before Rd1 so that the XNOR's output resistance stays
small beside R; then recentre t_win and t_lol at tt and rerun all four corners at both wire loads.
Open: pending row doubled-wire-load.

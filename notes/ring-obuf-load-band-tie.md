# ring: obuf's 8-fin inputs with 1.6 fF off OP and ON turned band search to band 6 at ss

What failed: obuf's inputs went from 1 to 8 fins (K3) and the ring's fixed caps on OP and ON
were cut by 1.6 fF, which held band 7 at V_PRE at tt (6.22 against 6.21 GHz, scratch decks of
bias, ring and both obufs, 2026-12-21). The model bench at ss (signoff sim signoff/godwit.toml
model --corner ss, 2026-12-21, commit 1ffd2af) then chose band 6 for N = 16 (CPC 19, VCTRL
locked at 0.170 V) and missed fn_n16 (8.30 MHz), zeta_n16 (0.553), jitter (5.19 ps) and
supply_step (109.2 ps); S5 had band 7 there (10.04 MHz, 0.861, 4.72 ps, 48.7 ps).

Cause: the inputs' gate load does not follow cscale; at ss (cscale 1.2) the cut was 0.25 fF too
deep and band 7 ran 1.0 % faster (4.516 against 4.472 GHz, scratch decks). Band search's
N = 16 count of band 7 at ss sits at 71 of 64 with S5's ring and turns 72 once band 7 runs
0.4 % faster: it then ties with band 6 (56), and band 6 is kept.

Fix: 1.35 fF off OP and ON, set at ss: band 7 at V_PRE there -0.2 % against 1-fin inputs
(4.464 against 4.472 GHz), tt about -1.3 %, ff about -2.5 %. Model bench at ss on the fixed
ring (signoff sim model --corner ss, 2026-12-21): band 7 for N = 16, fn_n16 10.22 MHz,
zeta_n16 0.823, jitter 4.86 ps, supply_step 43.5 ps, every row as in S5. Open: the ss choice
stays 0.4 % from a tie; any later change of the ring's speed at ss must be checked against it.

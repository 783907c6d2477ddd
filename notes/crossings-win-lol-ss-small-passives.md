# win: OUTL at a 100 ps phase error at slow transistors with small passives

What failed: the own check standing in for signoff sim at ss with passives 0.8 (make crossings
JOBS=1 ONLY=win on 62afa4a, 2026-12-22, doc/crossings.md): the win deck signoff writes at ss, run
with rscale = cscale = 0.8, raises OUTL in its +100 ps and -100 ps cases (outl_after_rise_100 and
outl_after_rise_m100 = 1; 0 at ss). OUTL is then high before the +200 ps case, the measure tqo
finds no rising edge, and the run is void. Its delays print inside the rows' limits: t_win
39.75 ps, t_lol 112.67 ps.

Cause: t_lol is the delay from Xb falling to T3 rising at half the supply; OUTL rises at a
smaller phase error. Phase error at which OUTL first rises, scratch copies of the decks signoff
wrote (signoff sim win at each corner, 2026-12-22), the case's FB edge moved and bisected:

| setting | t_lol (ps) | OUTL low at, + case (ps) | OUTL high at, + case (ps) | - case: low, high (ps) |
|---|---|---|---|---|
| tt | 143.06 | 131.2 | 137.5 | - |
| ss | 158.42 | 137.5 | 143.8 | 137.5, 143.8 |
| ss_cold | 150.68 | 137.5 | 143.8 | - |
| ff | 130.5 | 123.8 | 129.4 | - |
| ss, passives 0.8 | 112.67 | 95.0 | 97.5 | 92.5, 95.0 |
| ff, passives 1.2 | 189.06 | 181.2 | 189.3 | 181.2, 189.3 |

The flag acts up to 21 ps before t_lol. At ss with passives 0.8 it acts at 92.5..97.5 ps, under
the row's least 105 ps.

Study (same decks): the spread is the passives' (t_lol 112.67 ps at ss with 0.8, 189.06 ps at ff
with 1.2), and ff with 1.2 leaves 5.9 ps to 195. Rd2 = Rd3 = 38.5k (from 37k) takes t_lol at ff
with 1.2 to 193.96 ps and moves the flag at ss with 0.8 only to 99.3..100.2 ps. Centring t_win:
Rd1 = 29.5k (from 30k) gives 39.30 ps at ss with 0.8 and 60.69 ps at ff with 1.2, the thinner
margin 4.30 ps against 3.42 ps today (0.88 ps gained; scaling the whole delay by 0.987 would give
4.23 ps each side). No value of the cell was changed.

Fix: open. No resistor value meets both ends: the flag's threshold needs less spread with the
passives than a delay set by R against gate capacitance gives.

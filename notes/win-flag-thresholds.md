# win: INW's window wider than t_win

What failed (scratch, 2026-12-22): the win deck signoff writes at each corner (signoff sim win),
copied, the FB edge of its first case (phase error 0) moved later and bisected until INW, the
in-window flag, fell. INW stays set well past t_win, and past the row window's most 65 ps at ss,
ss_cold and ff with passives 1.2:

| setting | t_win (ps) | INW set at (ps) | INW clear at (ps) |
|---|---|---|---|
| tt | 47.91 | 62.5 | 65.0 |
| ss | 52.96 | 67.5 | 70.0 |
| ss_cold | 50.06 | 67.5 | 70.0 |
| ff | 44.00 | 55.0 | 57.5 |
| ss, passives 0.8 | 39.75 | 57.5 | 60.0 |
| ff, passives 1.2 | 61.58 | 67.5 | 70.0 |

Cause: t_win is the delay from Xb falling to T1 rising. INW falls only when SPU or SPD has
discharged FWb through a 1-fin NMOS. At ss SPU starts 47.05 ps into the error (the deck's own
t_win_spu_ps: 100 ps less SPU's width at +100 ps), so at the 67.5..70 ps threshold SPU pulses of
about 20 ps (if its width grows with the error; not measured at each step) leave FWb up.
OUTL, the other way, rises before t_lol (notes/crossings-win-lol-ss-small-passives.md).

Fix: open. The win bench judges the delays t_win and t_lol, not the phase errors at which the
flags act; no bench or cell changed.

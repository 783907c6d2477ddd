# model: C on VCTRL came out negative at ff, measured inside the fast clamp

What failed: with the VBP window clamp and the new slow VCTRL clamp in bias, the settle bench at
ff stopped in its block measurements: "bias: 'c_vctrl' is not positive everywhere",
-0.774 pF at the grid's first point against 0.963 pF at the others (`signoff sim
signoff/godwit.toml settle --corner ff --at ndiv=16`, 2026-12-21).

Cause: the measurement grid ran from 0.15 V to VDD - 0.22 V, the usable range of the first plan.
At ff the fast VCTRL clamp conducts from 0.152 V (4.2 mS at 0.15 V, a comparator loop with its
delay: a negative capacitance up to 300 MHz), and the slow clamp from 0.432 V, below VDD - 0.22
V = 0.515 V. Edges where the clamp carries 1 uA (bias alone, DC sweep, scratch, 2026-12-21):

| corner | fast clamp | slow clamp | grid |
|---|---|---|---|
| tt | 0.142 V | 0.416 V | 0.152 .. 0.406 V |
| ss | 0.126 | 0.414 | 0.150 .. 0.404 |
| ss_cold | 0.156 | 0.366 | 0.166 .. 0.356 |
| ff | 0.152 | 0.432 | 0.162 .. 0.422 |

Fix (model): the blocks' grid is measured first (model/measure_blocks.py, clamp_levels) and kept
10 mV inside both clamps' edges; the loop never leaves that range.

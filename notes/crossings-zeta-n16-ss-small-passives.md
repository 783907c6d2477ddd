# model: ζ at N = 16 below 0.6 at slow transistors with small passives

What failed: `signoff sim signoff/godwit.toml model --corner ss --at rscale=0.8 --at cscale=0.8
--out build/crossings/model.ss_small_rc` (make crossings, commit ddd506a, 2026-12-22): zeta_n16
0.5992 against 0.6..0.9 (row zeta_n16); fn_n16 9.12 MHz against at least 9 met with 1 % to
spare. The four corners of sign-off run S8 gave 0.754..0.852.

Closed form at the lock point, N = 16 (the model's own fit from the run's measured.json; ss
from model/plant/ss.json):

| figure | ss (passives 1.2) | ss, passives 0.8 |
|---|---|---|
| band, CPC | 7, 25 | 5, 15 |
| VCTRL at lock (V) | 0.259 | 0.189 |
| C1 (pF) | 1.44 | 0.965 |
| K_V (GHz/V) | 13.2 | 9.49 |
| K_VBP (GHz/V) | 10.9 | 8.28 |
| gm_b (mS) | 0.303 | 0.414 |
| fN (MHz) | 10.04 | 9.12 |
| ζ | 0.833 | 0.599 |

Cause: with small band capacitors band search picks band 5, not 7, and the loop locks near the
fast end of the usable range (0.189 V, the end being 0.15 V), where the bias runs more current:
K_VBP/gm_b, the resistor path's gain, falls by 44 %, so ζωN falls by 35 % while ωN falls by 9 %.
C1 ×0.8 lowers ζ by √(0.8/1.2) against the ss corner on its own.

Fix: open; no circuit changed by make crossings.

# model: ζ at N = 8 above 0.9 at slow process, cold, at the high supply

What failed: `signoff sim signoff/godwit.toml model --corner ss --at temp=-40 --at vdd=0.735
--out build/crossings/model.ss_cold_hv` (make crossings, commit ddd506a, 2026-12-22): zeta_n8
0.9405 against 0.6..0.9 (row zeta_n8). Every other row of the model bench met there (zeta_n16
0.811, fn_n8 13.45 MHz, jitter 3.58 ps). The four corners of sign-off run S8 gave 0.771..0.877.

Closed form at the lock point, N = 8, band 4 and CPC 24 in both (the model's own fit from each
run's measured.json; ss from model/plant/ss.json):

| figure | ss (0.665 V, 125 °C) | ss, -40 °C, 0.735 V |
|---|---|---|
| VCTRL at lock (V) | 0.252 | 0.282 |
| K_V (GHz/V) | 6.89 | 10.9 |
| K_VBP (GHz/V) | 5.59 | 9.35 |
| gm_b (mS) | 0.312 | 0.416 |
| I_CP1, I_CP2 (uA) | 6.92, 48.0 | 7.59, 56.5 |
| fN (MHz) | 10.23 | 13.45 |
| ζ | 0.837 | 0.941 |

Cause: ζωN = I_CP2·K_VBP/(2N·gm_b) grows by 48 % (K_VBP by 67 %, gm_b by 33 %) while ωN grows
by 31 %: cold at the high supply the ring's gain on VBP rises faster than the bias's gm_b, and
the CPC table (h per band, from tt) does not follow the corner. At ss_cold (0.665 V) ζ is 0.861,
so the supply's +10 % adds about 9 %.

Fix: open; no circuit changed by make crossings.

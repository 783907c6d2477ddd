# jitter: kicks of one sign in phase order lost the ISF's mean

What failed: the first kick runs of model/noise.py put 32 charge kicks of +0.025 fC in order of
phase, about two periods apart, and fitted the OP - ON edges with a cubic drift
and a step a kick (cells of commit bf009e8, 2026-12-21). At ss, K_V rebuilt from the ISF and the
held stages came out 15.7 GHz/V where a transient gave 10.0 GHz/V at the same point, and a later
run with the floating plates fixed (notes/jitter-isf-floating-plates.md) came out 5.7 GHz/V: the
figure swung with every change of the run.

Cause: steps of one sign at a steady rate look like a change of period, which the drift terms
absorb; in phase order, neighbouring kicks have like steps, so a slow drift was also read as steps.
Both move the ISF's mean, the term that a tail current or a bias line acts through. A second fault
made it worse: the kicks were placed with the period of the first 50-step run, whose floating
plates had not settled (0.2 to 0.4 % off at ss), and by the end of the run the phases had bunched
(stage 1 at ss: 0.001, 0.015, 0.017 and 0.52 .. 0.54 of a period, nothing from 0.54 to 0.76).

Fix (model/noise.py): kicks alternate in sign and take their phases in a scattered order (golden
ratio steps over the phase list), so the steps add to nothing over any stretch; each waits 1.5
periods to settle and leaves at least one quiet edge; the first period of the run is left out of
the fit; the period that places them comes from the 100-step run after the plates are moved.

Result (same cells, scratch driver, 2026-12-21): fit residual 0.0002 to 0.001 ps rms at the four
corners, and the ISF with the held stages against the ring bench's gains:

| corner | K_V from the ISF (GHz/V) | ring bench K_V | K_VBP from the ISF | ring bench K_VBP |
|---|---|---|---|---|
| tt | 19.32 | 17.59 | 13.79 | 13.11 |
| ss | 11.41 | 10.53 | 10.00 | 9.34 |
| ss_cold | 23.17 | 21.16 | 18.33 | 17.75 |
| ff | 25.18 | 22.98 | 20.26 | 17.29 |

The ring bench's gains are at V_PRE, 0.2 to 0.4 GHz below the 4 GHz point; at ss a transient at
the point itself gave K_V = 10.0 GHz/V. The ISF reads 5 to 15 % high, so the ring's and the bias's
shares of the estimate lean high by about as much.

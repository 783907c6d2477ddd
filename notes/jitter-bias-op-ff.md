# jitter: the noise deck's operating point failed at ff with the amplifier's stage 2 at x4

What failed: the model bench on scratch copies of the cells (spice/ of 2026-12-21 06:00 with the
bias's amplifier stage 1 x16, stage 2 x4, replica 1 and VBF generator x4) stopped at ff in
model/noise.py's deck of bias, lf, ring (outputs held), cp and ilock at the locked point
(VCTRL = 0.2709 V): "singular matrix: check nodes n.xb.nh4#t and xb.oh", then gmin stepping,
true gmin stepping and source stepping failed, "trouble with node ic". The first `op` that
_full_nodeset runs failed alike (every node nan), so the run that counts had no nodeset either.

Cause: the same first Newton matrix as in the note on the bias's singular first step (the slow-end
clamp's mirror output at VDD with no current), from which this deck's op now and then does not
recover at all. It depends on VCTRL point by point, and not on the amplifier alone: the same deck's
op at ff over VCTRL = 0.150..0.450 V in 6 mV steps failed at

| bias cells | stage 1 | stage 2 | failed at (V) of 52 points (0.150 + 6 mV k) | of 51 more (0.153 + 6 mV k) |
|---|---|---|---|---|
| first cut | x1 | x1 | 0.234 | not run |
| amplifier x8 | x8 | x8 | none | not run |
| stage 1 x16, stage 2 x4 | x16 | x4 | 0.408 (and 0.2709 in the bench) | not run |
| stage 1 x16, stage 2 x8 | x16 | x8 | none | none |
| stage 1 x16, stage 2 x16 | x16 | x16 | none | none |

Fix (spice/bias.sp): stage 2 at x8 (16 fins into an 8-fin diode); its noise is negligible (under
1 % of the bias lines' share at ss_cold), so stage 2 costs only what keeps the op clean: 48 uA at tt
against 97 uA at x16. The deck itself stays fragile (the first-cut cells fail at 0.234 V): a retry
from another starting guess when the first op fails is model/noise.py's to add.

# bias: both sides of the VBP window conducted together above the slow clamp

What failed: with the fixed current I_RH on the high side only, bias alone at ss_cold with VCTRL
forced to 0.45 V (above the slow clamp, as the ring bench forces VDD - 0.22 V) drew 387 uA: the
high side sank 375 uA and the low side sourced 373 uA into VBP (scratch DC, 2026-12-21).

Cause: where j(X) is small the high side trips even at VBP = X (2 j(X) + I_RH > 6.5 j(X)), pulls VBP
down, and the low side (j(VBP) > 2 j(X)) then trips against it.

Fix: I_RH on the low side too: it trips at j(VBP) > 2 j(X) + I_RH, always beyond the high side's
trip. Above the slow clamp the high side now holds VBP a little under X (ss_cold, 0.45 V: 0.419
against 0.448 V, 2.2 uA).

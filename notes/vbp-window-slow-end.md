# bias: the first VBP window let the ring turn faster at the slow end

What failed: the first window clamp tripped where j(VBP) fell to 1/3 of j(X) (no fixed term). With
1 mA forced into VBP the ring ran faster, not slower: ff, band 0, VCTRL 0.46 V: 0.347 GHz at rest,
0.424 GHz clamped (VBP +0.051 V); tt, 0.50 V: 0.112 -> 0.125 GHz (scratch, bias + ring, 2026-12-21).
Tightened to 2/5 it still reversed by 2 % at ss_cold, 0.36 V (band 7: 0.855 -> 0.871 GHz).

Cause: near the slow end VBN's fixed share of the tail dominates, so the ring turns once the loads
lose ~0.25 of their current rather than ~0.8 as at V_PRE: +0.04..+0.05 V, where a fixed ratio of 1/3
allowed +0.05..+0.08 V. A ratio tight enough there (0.5) left only +0.07 V at V_PRE.

Fix: a fixed current in the comparison, I_RH (a copy of the slow-end reference, ~3 uA): trip at
6.5 j(VBP) = 2 j(X) + I_RH, a ratio of 0.31 at V_PRE and ~0.6 near the slow clamp. Window after the
fix: +0.09..+0.14 V at V_PRE, +0.03..+0.04 V at the slow clamp; the ring falls monotonically with the
forced current at every corner (notes: "bias: VBP left the ring's monotonic window").

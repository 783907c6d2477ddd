# bias: the new RH reference lifted RL through the shared foot

What failed: with RH's diode current (~3 uA) returned to FT, the fast-end reference RL rose by 7 mV
(0.151 against 0.144 V at tt) and the fast VCTRL clamp sourced 343 uA at VCTRL = 0.15 V, the usable
range's end (bias supply 624 against 281 uA; scratch .op, tt, 2026-12-21).

Cause: FT is the foot of the VCTRL clamps and of RL's divider; Nfe (2 fins) drops a few kilohms.
The first cut's divider carried only 0.29 uA through it.

Fix: RH's branch has its own 1-fin foot (FH); RL is back at 0.143 V (tt).

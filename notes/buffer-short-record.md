# buffer bench: too few CKOUT edges on a slow seed

What failed: bench/buffer.py, tt, 1-fin obuf (scratch run, 2026-12-21): "8 CKOUT rising edges
after 2.0 ns, 9 needed" on one seed.

Cause: the record after the settling time was 9.5 periods of 4 GHz, and the seeded rings ran at
3.63..4.43 GHz at the ideal netlist's VCTRL (bias and ring mismatch).

Fix: the record is 10 periods of 0.85 x 4 GHz, and each seeded ring is brought back to 4 GHz by
VCTRL (at most two secant steps) before its duty is read, as the loop would do.

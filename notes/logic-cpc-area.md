# logic: a reciprocal multiplier for CPC doubled the logic

What failed: CPC = round(K·h/N) as a 17 by 16 bit product with a 9-entry reciprocal table gave 2510
generic cells in yosys (synth -top godwit_ctrl, 2026-12-21) against the architecture's 800-cell
budget for the whole logic.
Cause: a full multiplier for a code that changes only with the band, N or h.
Fix: a restoring division, one quotient bit a REF cycle (7 cycles a pass, repeated); PRESET stays
held until a pass has used the new band, N and h (sequencer state CODE). 1561 generic cells, 279
flops, at commit cce8d90; the routed count is the flow's.

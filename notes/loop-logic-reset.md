# loop: the logic's outputs undefined, the ring starved

What failed: the first loop run with the logic's RTL in the deck (tt, N = 16, a throw-away
module in the RTL's place, 2026-12-21) gave phase errors of -36 to -76 ns growing by one REF
period a cycle: FB had no edges. The harness's lines in the run's log showed every output but N
and band at x from t = 0.
Cause: the harness's reset was a declaration initialiser (`logic rst_n = 1'b0`), which makes no
negedge, so the asynchronous reset never ran; the dac_bridges turned x into VDD/2 on BIAS_EN, CPC
and the rest, and the bias starved the ring.
Fix (harness): rst_n driven low by an initial block at t = 0 (x to 0 is a negedge) and high 1 ps
later; the bench also checks, from the harness's lines, the N and band the logic drives while the
PFD is on.

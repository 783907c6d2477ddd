# model: a 10 mV VDD step takes the locked loop beyond t_lol (K2)

What failed: row supply_step (model.supply_step_ps, at most 105 ps, below the least t_lol) reads
277..321 ps at the four corners on the cells as committed: C1 (VCTRL) and C2 (VBP) in lf, Cc (Y)
in bias and Cf (VBPS) in cp and ilock all returned to VSS. The design review, section Review of
the corners landing, K2, estimated some 20..28 ps a mV.

Runs (2026-12-21, one corner at a time, model bench in full):
- before: `signoff sim signoff/godwit.toml model --corner C --out build/signoff/model.C` on commit
  9636ed6 (tt, ss, ss_cold) and 6bc5ec0 (ff, after its first attempt stopped, see the note on the
  supply step's time step at ff);
- after: the same with `--out build/signoff/model_k2.C` on commit 9636ed6 (tt; ss, ss_cold, ff
  on 6bc5ec0, whose change acts only on a stopped run) with an uncommitted scratch edit of five
  lines, `C1 VCTRL VDD`, `C2 VBP VDD` (lf), `Cc Y VDD` (bias), `Cf VBPS VDD` (cp, ilock); the
  cells were checked out again after the four runs.

Measurement: bias, lf, idle cp and ilock (FL_EN low), ring and both obuf wired as in spice/pll.sp,
the PFD off, VCTRL on C1 (held only for the first 3 ns of start-up), the band band search picks
for N = 16 at its lock level, VDD +10 mV in 0.1 ns at 10 ns; ring frequency from OP − ON period by
period over 30 ns (model/measure_supply.py). Peak: largest 1 ns average; settled: last 4 ns. The
model's figure is the peak |phase error| at the PFD of the loop locked at N = 16 with that
frequency change as a disturbance, worst of 8 onsets in a REF period.

| corner | band | VCTRL (V) | f before (GHz) | peak (%) | settled (%) | supply_step (ps) |
|---|---|---|---|---|---|---|
| tt, to VSS | 5 | 0.2395 | 3.980 | +5.75 | +4.59 | 277.4 |
| ss, to VSS | 7 | 0.2590 | 3.991 | +4.54 | +4.02 | 285.0 |
| ss_cold, to VSS | 7 | 0.2208 | 3.971 | +7.33 | +5.47 | 320.9 |
| ff, to VSS | 3 | 0.2709 | 3.983 | +7.07 | +5.31 | 289.9 |
| tt, to VDD | 5 | 0.2395 | 3.980 | +1.09 | +0.083 | 25.1 |
| ss, to VDD | 7 | 0.2590 | 3.991 | +1.01 | +0.65 | 49.8 |
| ss_cold, to VDD | 7 | 0.2208 | 3.971 | +1.15 | +0.085 | 28.9 |
| ff, to VDD | 3 | 0.2709 | 3.983 | +0.77 | +0.055 | 12.8 |

Time course, ring frequency change in 1 ns windows after the step (%):

| corner | 0..1 ns | 1..2 | 2..3 | 5..6 | 10..11 | 26..30 |
|---|---|---|---|---|---|---|
| tt, to VSS | +5.80 | +5.38 | +5.07 | +4.69 | +4.61 | +4.59 |
| ss, to VSS | +4.50 | +4.50 | +4.36 | +4.16 | +4.07 | +4.02 |
| ss_cold, to VSS | +7.38 | +6.88 | +6.40 | +5.71 | +5.50 | +5.47 |
| ff, to VSS | +7.28 | +5.97 | +5.50 | +5.31 | +5.31 | +5.31 |
| tt, to VDD | +1.15 | +0.72 | +0.45 | +0.16 | +0.09 | +0.08 |
| ss, to VDD | +0.99 | +0.97 | +0.88 | +0.75 | +0.68 | +0.65 |
| ss_cold, to VDD | +1.20 | +0.83 | +0.56 | +0.21 | +0.10 | +0.09 |
| ff, to VDD | +0.85 | +0.29 | +0.13 | +0.06 | +0.06 | +0.06 |

The review measured +4.64 % before and +0.20 % after at tt, band 5, on the whole loop; here the
settled figure before is +4.59 %, and after the step the ring first runs about 1 % fast for a few
ns (VBP and the loads' gates settle through the bias) and settles at +0.08 %. VCTRL followed VDD
by 9.94..9.99 mV with C1 to VDD and by under 0.04 mV with C1 to VSS. The frequency drifted by
0.001..0.023 % a ns before the step (bias settling from the ring's start). Every other figure of
the model bench was the same before and after within its fifth digit (fN, ζ, lock times, N that
fail, jitter, area).

Cause: the ring and the bias run on VDD − VCTRL (loads, replica 2, both VBF generators and the
slow clamp's reference hang from VDD), while C1 held VCTRL to VSS: a VDD step moved the ring by
K_V·ΔV and the loop saw it as a frequency step.

Fix: K2's, C1, C2, Cc and both Cf returned to VDD (a cell change made elsewhere); with it the row
reads 12.8..49.8 ps. Still to see: the +0.65 % left settled at ss (125 °C), which gives the largest
figure after the fix.

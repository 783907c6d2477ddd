# lf: the filter capacitors held VCTRL and VBP to VSS while the ring runs on VDD - VCTRL (K2)

What failed: the design review, section Review of the corners landing, K2: the whole loop at tt,
band 5, PFD off, VCTRL left on C1, VDD stepped +10 mV in 0.1 ns moved the ring by +4.64 %, some
270 ps of phase error at the PFD, beyond t_lol. The same on the cells alone (scratch deck
build/scratch/k2.py, not committed: bias, lf, ring, both obuf loads, band 5, VCTRL from 0.245 V
left on C1, PRESET = 0, no pump, VDD +10 mV in 0.1 ns at 6 ns, trap at 2.5 ps; frequency against
the 3 ns before the step; 2026-12-21, cells of 77cca78):

| corner | f before | 0..2 ns after | 2..5 ns | 5..10 ns | 15..20 ns |
|---|---|---|---|---|---|
| tt | 3.902 GHz | +5.73 % | +5.01 % | +4.74 % | +4.68 % |
| ss | 2.610 | +4.41 | +4.16 | +3.99 | +3.89 |
| ss_cold | 2.089 | +9.01 | +7.43 | +6.77 | +6.62 |
| ff | 6.835 | +5.46 | +4.74 | +4.68 | +4.68 |

Cause: the ring's loads, replica 2, both VBF generators and the slow clamp's reference hang from
VDD, so the ring's frequency is set by VDD - VCTRL and VDD - VBP. C1 (VCTRL) and C2 (VBP) were
returned to VSS and held both nodes where they were, so a VDD step went wholly into VDD - VCTRL;
the bias amplifier's Cc, Y to VSS ahead of the PMOS Ns2, kicked VBN as well.

Fix: C1 and C2 returned to VDD (lf), Cc returned to VDD, Ns2's source (bias). No capacitor of the
ring holds a bias node: its VBF generator has no low-pass, and its fixed and band capacitors load
the stage outputs (the band caps through NMOS switches to VSS) and stay. The VBP low-pass
capacitors of cp and ilock belong to those cells. Same scratch deck on the cells of 3f3ab40 (ff at
1.25 ps a step: at 2.5 ps that run stopped on "timestep too small" at 23.7 ns):

| corner | f before | 0..2 ns after | 2..5 ns | 5..10 ns | 15..20 ns | VCTRL, VBP 20 ns after |
|---|---|---|---|---|---|---|
| tt | 3.902 GHz | +0.84 % | +0.31 % | +0.11 % | +0.07 % | +10.0, +9.6 mV |
| ss | 2.610 | +1.04 | +0.82 | +0.66 | +0.56 | +10.0, +7.9 |
| ss_cold | 2.089 | +1.01 | +0.40 | +0.16 | +0.12 | +10.0, +9.8 |
| ff | 6.845 | +0.50 | +0.03 | -0.01 | -0.01 | +10.0, +9.8 |

Not run: the whole loop with the step (the review's deck) and the model's phase error for it.

Hazard for benches: with uic a capacitor's start is taken from the node ICs alone, so a deck that
sets VCTRL's IC but not VDD's starts C1 with VCTRL - 0 across, and VCTRL jumps by VDD once the
source applies (scratch: 1 pF from a 0.7 V source to a node with .ic 0.3 V read 1.0 V at t = 0).
The div bench now keeps VDD in its ICs. bench/loop.py starts with uic, VDD ramped from 0 and ICs
on VCTRL and VBP: both now rise with the ramp, and the preset pulls VCTRL back.

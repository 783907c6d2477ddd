# ring: VBP above the usable range reverses the tuning slope

What was seen: with VBN held at its slow-end value and VBP forced upward (scratch deck, bias + ring,
band 0, 2026-12-20), the ring slows until VBP ~ VDD - 0.2 V, then speeds up again as the swing
collapses onto the diode loads (tt: 0.46 GHz at VBP 0.50 V, 1.0 GHz at 0.62 V, swing 44 mV); at ss
the swing falls to ~20 mV at VBP = VDD. A pump or injection kick beyond that point would reverse the
loop's sign.
Fix: clamp in bias (Ndp senses VDD - VBP against Rz; Z drives a wide pmos_slvt Ncl from VBP to VSS),
holding VBP near VDD - 0.15 V with 1 mA pushed in; the ring bench prints vbp_clamp_v and
f_clamp_b0_ghz. Open: the clamp's transient response to a 1 mA step has not been checked yet.

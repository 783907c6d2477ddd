# ring: VBP above the usable range reverses the tuning slope

What was seen: with VBN held at its slow-end value and VBP forced upward (scratch deck, bias + ring,
band 0, 2026-12-20), the ring slows until VBP ~ VDD - 0.2 V, then speeds up again as the swing
collapses onto the diode loads (tt: 0.46 GHz at VBP 0.50 V, 1.0 GHz at 0.62 V, swing 44 mV); at ss
the swing falls to ~20 mV at VBP = VDD. A pump or injection kick beyond that point would reverse the
loop's sign.
Fix: clamp in bias (Ndp senses VDD - VBP against Rz; Z drives a wide pmos_slvt Ncl from VBP to VSS),
holding VBP near VDD - 0.15 V with 1 mA pushed in; the ring bench prints vbp_clamp_v and
f_clamp_b0_ghz. Transient (bench/ring.py, kick_*: 1 mA into VBP for 4 ns with lf's C1 and C2,
band 0, tt, 2026-12-20): VBP overshoots to 1.37 V for ~20 ps (Z lags by the clamp's own delay, so
Ncl first acts as a source follower from Z), then stays at VDD - 0.15 V; the ring never stops
(kick_fmin_ghz 0.216 from the slow clamp, 2.61 from V_PRE). Left: while VBP sits at the clamp with
VBN at the preset's value the ring runs on its diode loads and is 17 % faster (3.07 against 2.62
GHz at V_PRE): a DN pulse of this size speeds the ring up while it lasts. The loop's own first
pulse (~0.09 mA at tt) lifts VBP by I/gm_b = 0.2 V, below the clamp; whether the ring still slows
there with VBN at the preset's value is for the loop bench to show.

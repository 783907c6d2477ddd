# lf: V_PRE does not track the ring over corners (open)

What failed: bench/ring.py at tt, ss, ff (2026-12-20, scratch runs with the corner headers) puts the
band-7 preset at 5.90 GHz (tt), 4.22 GHz (ss) and 9.27 GHz (ff); band 0 at 2.51, 1.75 and 4.20 GHz.
At ff no band presets near 2..4 GHz, so band search cannot land the low targets within 10 %.
Cause: V_PRE comes from a self-biased inverter (pmos_rvt against nmos_slvt), so VDD - V_PRE is
0.456 V (tt), 0.440 V (ss), 0.475 V (ff): it follows VDD, not the ring. The ring's frequency at a fixed
VCTRL moves about 2.2x from ss to ff (slvt loads near threshold, VDD +-5 %, temperature, and the
band and fixed caps scaling with cscale).
Fix (to do): derive V_PRE from a replica that holds the ring current per unit capacitance, e.g. a
PMOS diode fed from a reference that tracks cscale, or let band search run at two preset levels.

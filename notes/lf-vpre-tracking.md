# lf: V_PRE does not track the ring over corners (open)

What failed: bench/ring.py at tt, ss, ff (2026-12-20, scratch runs with the corner headers) puts the
band-7 preset at 5.90 GHz (tt), 4.22 GHz (ss) and 9.27 GHz (ff); band 0 at 2.51, 1.75 and 4.20 GHz.
At ff no band presets near 2..4 GHz, so band search cannot land the low targets within 10 %.
Cause: V_PRE comes from a self-biased inverter (pmos_rvt against nmos_slvt), so VDD - V_PRE is
0.456 V (tt), 0.440 V (ss), 0.475 V (ff): it follows VDD, not the ring. The ring's frequency at a fixed
VCTRL moves about 2.2x from ss to ff (slvt loads near threshold, VDD +-5 %, temperature, and the
band and fixed caps scaling with cscale).

Further finding (scratch decks on bench/ring.py's helpers and bench/drift.py, 2026-12-20):
- Temperature and supply are already tracked: with the tt models, the presets at -40 C / 0.735 V and
  at 125 C / 0.665 V agree within 1 % in every band (band 0 2.83 / 2.82 GHz, band 7 6.62 / 6.47 GHz;
  V_PRE 0.262 / 0.222 V). What is left is process and the passives.
- A replica half stage at a fixed current density does not help as long as the current comes from a
  resistor: the ring then carries I ~ 1/rscale at V_PRE and its capacitance scales with cscale, so its
  frequency at the preset goes as 1/(rscale x cscale): x0.69 at ss, x1.56 at ff, the spread seen
  today. Device-only references (pmos_slvt or nmos diodes, ratioed inverters of the flavours tried, l = 21n
  and 42n) move V_PRE by -38..-20 mV at ss and +13..+26 mV at ff; at ff the tt band-0 frequency needs
  V_PRE = 0.345 V (+100 mV: ff band 0 is 4.64/3.49/2.41 GHz at 0.25/0.30/0.35 V), so none of them
  closes more than a quarter of the gap.
- A current proportional to the ring's capacitance needs a capacitor and a clock; lf has neither a
  clock port nor a reference. Keeping presets at the tt frequencies therefore needs a decision above
  this cell: a trimmed reference current, a second preset level tried by band search, or band search
  that does not rely on the preset's frequency.
Status: lf unchanged (V_PRE = 0.2437 V at tt, as the loop table assumes). The rows it touches are
measured each run: preset_reach_pct in the ring bench and drift_margin_pct in the drift bench.

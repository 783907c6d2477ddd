# lf: V_PRE does not track the ring over corners (covered by the band plan)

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

Band plan (spice/ring.sp, 2026-12-21): instead of moving V_PRE, the bands widen to cover the process
spread. f(V_PRE) moves 3.2x from ss_cold to ff in band 0 (0.674 to 2.186 GHz), so every target
2..4 GHz within 15 % of a preset at every corner needs band 0 at most 2.3 GHz at ff and band 7 at
least 3.4 GHz at ss_cold: eight bands in steps of about 1.25 (4.8x at tt), band caps on all eight
stage outputs (notes/ring-band-caps-half-stages.md). Runs: signoff sim signoff/godwit.toml ring
--corner C --out build/signoff/h1.ring.C and drift likewise, 2026-12-21:

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| V_PRE (V) | 0.2437 | 0.2245 | 0.2390 | 0.2606 |
| band 0 / band 7 at V_PRE (GHz) | 1.268 / 6.103 | 0.856 / 4.472 | 0.674 / 3.600 | 2.186 / 9.345 |
| band steps at V_PRE | 1.237..1.259 | 1.257..1.281 | 1.262..1.311 | 1.208..1.249 |
| band_cover: largest gap to a preset (%, <= 15) | 10.90 | 11.81 | 10.76 | 9.41 |
| band_margin: least margin of the chosen band (%, >= 3) | 26.85 | 8.04 | 37.85 | 37.47 |
| preset_reach (%, >= 10) | 37.34 | 15.11 | 53.17 | 45.71 |
| band_overlap (%, >= 5) | 254.5 | 115.7 | 397.9 | 458.4 |
| range_low, band 0 slowest (GHz, <= 2.0) | 0.160 | 0.248 | 0.044 | 0.108 |
| range_high, band 7 fastest (GHz, >= 4.0) | 8.38 | 5.15 | 5.51 | 13.62 |
| least K_VBP / K_V | 0.763 | 0.880 | 0.835 | 0.796 |
| ring power near 4 GHz (mW) | 0.225 | 0.159 | 0.136 | 0.351 |
| drift bench: least margin (%) / N out of reach | 4.41 / 0 | 1.46 / 0 | 1.46 / 0 | 5.83 / 0 |
| band 0 at the slow VCTRL clamp (GHz) | 0.103 | 0.154 | 0.056 | 0.085 |
| kick_runs: least f during the 1 mA kick (GHz, >= 0.1) | 0.123 | 0.155 | 0.034 | 0.098 |

Later runs of the bench as committed (same command, tt, ss, ss_cold on this bias; 2026-12-21) gave
the presets 0.2 to 0.5 % higher (preset gap 10.73, 12.27, 10.92 %): trap at 50 steps a period leaves
about 0.1 % in f, and a run rerun at half the step moves by that much.

Left: the fast side is short at 125 C, 0.665 V: band 6 reaches 16 % above its preset at ss, while a
target may sit 13 % above the preset band search picks, so the drift margin at ss is 1.5 % (N = 16).
Band 0 now presets at half its former frequency, so at its slow VCTRL clamp it runs at 0.085 GHz
(ff) and 0.056 GHz (ss_cold) before any kick, under the 0.1 GHz of row kick_runs; the row was
already missed at ss_cold and is now missed at ff (0.098 GHz). Band 0 cannot preset faster at ff
without missing band_cover (2.3 GHz at most), so the slow clamp or the row's measure is the lever.

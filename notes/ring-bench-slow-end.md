# ring and drift benches: the usable range's slow end judged beyond the slow VCTRL clamp

What failed: the ring and drift benches took the usable VCTRL range's slow end as VDD - 0.22 V
(0.48 V at tt, 0.445 V at ss, 0.515 V at ff). The slow clamp of the bias cell (R5, notes: "bias:
the slow VCTRL clamp sat where band 0 ran 0.07 GHz at ss_cold") holds VCTRL 0.05..0.09 V lower,
so the bench's VCTRL source forced the ring where the loop never takes it (the clamp sank
0.25..0.32 mA from it) and every row that reads the slow end (range_low, band_overlap,
preset_reach, band_margin, band_drift) was judged at frequencies the loop cannot reach.

Cause: a fixed margin under VDD, left over from the first clamp (0.714 VDD).

Fix:

| bench | slow end now |
|---|---|
| ring.py | main first measures the clamp's level (vclamp("hi"): bias alone, 100 uA pushed into VCTRL, DC) and takes it as VHI for every slow-end run: the tuning run t_hi, the band 7 current ratio, the VBP clamp (vbp_clamp_v), band 0 with 1 mA held (f_clamp_b0_ghz), the clamp current there, the V_PRE bound. The kick already started there. f_vclamp_hi_b0_ghz is now band 0 of t_hi (its own run was the same point) |
| drift.py | each extreme (-40 C at VDD + 5 %, 125 C at VDD - 5 %) measures its own clamp level before V_PRE; printed as vctrl_clamp_hi_cold_v, _hot_v |
| div.py | unchanged: its low end is already the ring with a pump's 100 uA pushed onto the clamp (comment only) |

i_vclamp_at_vhi_na now reads the clamp current at its own level, about the 100 uA that set it
(103 / 100 / 107 / 108 uA at tt / ss / ss_cold / ff).

Results, `signoff sim signoff/godwit.toml BENCH --corner C --out build/signoff/h9.BENCH.C`
(2026-12-21, cells of e8b24dc), every row met:

| corner | slow end | range_low | range_high | band_overlap | preset_reach | band_cover | band_margin | kick_runs | ring CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4161 V | 0.3783 GHz | 8.419 GHz | 136.8 % | 37.7 % | 10.7 % | 27.5 % | 0.276 GHz | 4.9 min |
| ss | 0.4142 V | 0.3221 | 5.215 | 88.5 | 16.3 | 12.1 | 9.6 | 0.277 | 6.5 |
| ss_cold | 0.3655 V | 0.2078 | 5.542 | 143.3 | 53.7 | 10.9 | 38.6 | 0.206 | 7.8 |
| ff | 0.4309 V | 0.5405 | 13.632 | 170.1 | 45.5 | 9.4 | 37.7 | 0.448 | 7.4 |

| corner | slow end cold / hot | band_drift (drift_fail_n) | drift_margin_pct | drift CPU | div.errors | div f_ring_lo, VCTRL | div CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.4298 / 0.4201 V | 0 | 5.78 | 2.2 min | 0 | 0.3797 GHz, 0.416 V | 6.5 min |
| ss | 0.4261 / 0.4142 V | 0 | 2.88 | 1.1 | 0 | 0.3125, 0.418 | 7.2 |
| ss_cold | 0.4261 / 0.4142 V | 0 | 2.88 | 1.6 | 0 | 0.2116, 0.364 | 6.8 |
| ff | 0.4309 / 0.4219 V | 0 | 6.93 | 1.5 | 0 | 0.6344, 0.419 | 8.1 |

(CPU: the command's user time. ss and ss_cold share the drift bench's extremes, hence one figure.)
The drift margins are all set by the fast end (cold to hot). The ring bench costs less than at
VDD - 0.22 V (419 / 597 / 549 s at tt / ss_cold / ff in the h6 runs): the slow end runs faster.

Left:
- The fast end, 0.15 V, lies beyond the fast clamp at ss_cold (clamp 0.1561 V, 0.33 mA into the
  bench's source there) and at ff (0.1529 V, 0.65 mA): f_high_ghz reads 5.542 / 13.632 GHz against
  5.419 / 13.613 GHz at the clamp (f_vclamp_lo_b7_ghz). range_high is met either way; the fast
  end should follow its clamp as the slow end now does.
- The model (model/measure_ring.py, model/measure_blocks.py) still takes VDD - 0.22 V.
- Under a pump's 100 uA both clamps cycle (notes: "bias: the VCTRL clamps cycle under a pump"):
  the benches' DC level is the cycle's mean within 5 mV at the slow end, not its top.

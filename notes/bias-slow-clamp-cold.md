# bias: the slow VCTRL clamp sat where band 0 ran 0.07 GHz at ss_cold

What failed: row kick_runs at ss_cold, 0.068 GHz (sign-off run of 08a3af1). Before the kick the ring
already ran at 0.07 GHz: the slow VCTRL clamp, RH = 0.714 VDD (0.475 V), held VCTRL at 0.467 V, where
band 0 barely runs at -40 C (f_vclamp_hi_b0_ghz = 0 in that run). No VBP clamp can lift that.

Cause: a fixed share of VDD ignores the loads' threshold, which rises cold. Band 0 falls to about
0.25 GHz at VCTRL 0.45 V (tt), 0.44 V (ss), 0.36 V (ss_cold), 0.48 V (ff) (scratch runs, bias + ring
of the band-capacitor retune, 2026-12-21): a spread of 0.12 V that 0.714 VDD does not follow. In
VDD - VCTRL these points need a load-type pmos_slvt at 2.3..3.3 uA a fin at every corner.

Fix: RH = VDD - Vsg of a pmos_slvt diode (1 fin, l = 21n) fed by 100 kohm x rscale, with its own foot
(the bias cell, its "references"). Clamp levels with 100 uA pushed into VCTRL (scratch, 2026-12-21):

| corner | RH | VCTRL held | f band 0 at the clamp (ring bench) |
|---|---|---|---|
| tt | 0.413 V | 0.416 V | 0.378 GHz |
| ss | 0.407 V | 0.414 V | - |
| ss_cold | 0.364 V | 0.366 V | 0.208 GHz |
| ff | 0.429 V | 0.431 V | - |

Left: the clamp now sits inside VDD - 0.22 V, the usable range's slow end that the ring, drift and
div benches still use (0.416 against 0.48 V at tt, 0.366 against 0.445 V at ss_cold); at VDD - 0.22 V
the clamp sinks 0.25..0.32 mA from the bench's VCTRL source (i_vclamp_at_vhi_na). The benches' slow
end should follow the clamp level.

# bias: VBP left the ring's monotonic window (A1), and the ring stopped under the kick at ss_cold

What failed: the VBP clamp of the first cut held VBP under an absolute level (about VDD - 0.15 V,
0.51 V with 1 mA pushed in), so a resistor-pump or I_LOCK2 pulse could lift VBP far past the point
where the ring turns faster (+0.1..+0.2 V at V_PRE); at the slow end it already conducted in DC at
ss_cold (VBP 0.448 V for VCTRL 0.475 V). Row kick_runs read 0.068 GHz at ss_cold (sign-off run of
08a3af1, `signoff sim ... ring --corner ss_cold`).

Cause: with VBN held the ring slows as VBP rises only until its loads carry about 0.2 of their
replica current; past that the VBF part of the tail collapses, the swing folds onto the diode loads
and the ring speeds up or stops. In volts that is +0.12..+0.2 V at V_PRE but only +0.04..+0.05 V
where band 0 runs near 0.3 GHz (scratch runs, VBN held, band 0, 2026-12-21):

| corner, VCTRL | f at VBP0 | +0.02 | +0.04 | +0.06 | +0.08 V |
|---|---|---|---|---|---|
| tt, 0.45 V | 0.251 | 0.204 | 0.175 | 0.184 | 0.235 GHz |
| ss_cold, 0.36 V | 0.224 | 0.183 | 0.157 | 0.189 | 0.279 GHz |
| ff, 0.44 V | 0.475 | 0.384 | 0.334 | 0.482 | 0.640 GHz |
| ss, 0.44 V | 0.241 | 0.207 | 0.177 | 0.155 | 0.140 GHz |

Fix: a window clamp referred to the replica (the bias cell, its "VBP window" devices). Each side is a current
comparator: VBP's load current j(VBP) (a load-type pmos_slvt at VBP) against the replica's j(X) plus
I_RH, a copy of the slow-end reference current (~3 uA). High side: ZH rises once 6.5 j(VBP) <
2 j(X) + I_RH and an nmos_rvt (160 fins) sinks from VBP; low side: ZL falls once j(VBP) > 2 j(X) +
I_RH and a pmos_rvt (80 fins) sources into VBP. The fixed I_RH tightens the window where j(X) is
small, as the ring needs. The slow-end VCTRL clamp moved with it (notes: "bias: the slow VCTRL clamp
sat where band 0 ran 0.07 GHz at ss_cold").

Window, relative to VBP's replica level (scratch DC sweeps: bias alone, current forced into VBP,
2026-12-21; edge where the clamp carries 10 uA, "held" the level with the current given):

| corner | VCTRL | high edge | held 0.1 / 1 mA | low edge | held -0.1 / -1 mA | clamp current at 0 / half an edge |
|---|---|---|---|---|---|---|
| tt | 0.15 V | +0.165 | +0.159 / +0.186 | below 0 V | -0.102 / -0.502 | 0.03 / 0.07 uA |
| tt | V_PRE 0.244 | +0.120 | +0.124 / +0.137 | -0.311 (below 0 V) | -0.163 / -0.556 | 0.02 / 0.31 uA |
| tt | 0.30 | +0.092 | +0.095 / +0.104 | -0.200 | -0.193 / -0.357 | 0.01 / 0.12 uA |
| tt | 0.411 (slow clamp) | +0.035 | +0.038 / +0.043 | -0.127 | -0.135 / -0.167 | 0.01 / 0.02 uA |
| ss | 0.15 | +0.164 | +0.172 / +0.203 | -0.333 | -0.153 / -0.526 | 0.80 / 2.9 uA |
| ss | V_PRE 0.225 | +0.136 | +0.145 / +0.171 | -0.291 | -0.194 / -0.569 | 0.66 / 2.5 uA |
| ss | 0.30 | +0.099 | +0.107 / +0.125 | -0.223 | -0.242 / -0.574 | 0.48 / 1.6 uA |
| ss | 0.409 (slow clamp) | +0.043 | +0.049 / +0.059 | -0.163 | -0.187 / -0.337 | 0.33 / 0.65 uA |
| ss_cold | 0.15 | +0.140 | +0.142 / +0.160 | below 0 V | -0.119 / -0.536 | < 1 nA |
| ss_cold | V_PRE 0.239 | +0.094 | +0.097 / +0.106 | -0.266 | -0.193 / -0.510 | < 0.01 uA |
| ss_cold | 0.30 | +0.063 | +0.065 / +0.071 | -0.148 | -0.156 / -0.254 | < 1 nA |
| ss_cold | 0.361 (slow clamp) | +0.031 | +0.033 / +0.037 | -0.112 | -0.118 / -0.157 | < 1 nA |
| ff | 0.15 | +0.167 | +0.089 / +0.182 | below 0 V | -0.070 / -0.478 | < 0.01 uA |
| ff | V_PRE 0.261 | +0.114 | +0.116 / +0.124 | -0.329 | -0.124 / -0.530 | < 0.05 uA |
| ff | 0.30 | +0.094 | +0.096 / +0.102 | -0.208 | -0.141 / -0.320 | 0.01 uA |
| ff | 0.426 (slow clamp) | +0.030 | +0.032 / +0.035 | -0.104 | -0.108 / -0.124 | < 1 nA |

The resistor pump's ~67 uA (tt) lifts VBP by about 0.14 V at V_PRE, so its longer pulses reach the
high edge. Where the low edge lies below 0 V the pump's own headroom, not the clamp, bounds VBP.
At ss_cold, V_PRE, the ring (VBN held) turns faster between +0.12 and +0.13 V in bands 0 and 7; the
clamp holds +0.106 V with 1 mA.

The ring with the clamp acting (scratch: bias + ring + both obuf loads, current forced into VBP,
2026-12-21), frequency in GHz; it keeps falling as the current grows at every point:

| corner, band, VCTRL | 0 | +30 uA | +0.1 mA | +1 mA | -0.1 mA | -1 mA |
|---|---|---|---|---|---|---|
| tt, 0, V_PRE | 1.270 | 0.953 | 0.730 | 0.686 | 1.857 | 2.539 |
| tt, 0, 0.411 | 0.399 | 0.286 | 0.282 | 0.270 | 1.023 | 1.177 |
| tt, 7, 0.411 | 2.004 | 1.443 | 1.421 | 1.364 | 4.977 | 5.684 |
| ss, 0, V_PRE | 0.857 | 0.631 | 0.557 | 0.512 | 1.193 | 1.603 |
| ss, 0, 0.409 | 0.335 | 0.244 | 0.238 | 0.221 | 0.788 | 1.080 |
| ss, 7, 0.409 | 1.811 | 1.324 | 1.294 | 1.202 | 4.120 | 5.532 |
| ss_cold, 0, V_PRE | 0.675 | 0.386 | 0.371 | 0.351 | 1.230 | 1.688 |
| ss_cold, 0, 0.360 | 0.224 | 0.165 | 0.164 | - | - | - |
| ss_cold, 7, 0.360 | 1.231 | 0.910 | 0.902 | 0.879 | 3.289 | 4.033 |
| ff, 0, 0.426 | 0.577 | 0.425 | 0.421 | 0.410 | 1.477 | 1.626 |
| ff, 7, 0.426 | 2.604 | 1.932 | 1.913 | 1.866 | 6.472 | 7.087 |
| ff, 7, V_PRE | 9.360 | 7.739 | 5.278 | 5.037 | 12.889 | 17.265 |

(ss_cold, band 0, 0.36 V: the runs with 1 mA lost their operating point in the scratch deck; band 7
at the same point is the check there.)

Kick (the ring bench's kick test: band 0, lf's C1 and C2, 1 mA into VBP for 4 ns, VCTRL starting just under
the slow clamp; scratch, 2026-12-21): lowest cycle 0.264 / 0.237 / 0.195 / 0.414 GHz at tt / ss /
ss_cold / ff. VBP overshoots to 1.04..1.10 V about 0.1 ns after the step (1 mA into 72 fF outruns the
comparator) and is back within +0.2 V of its level after 0.22..0.47 ns.

Sign-off runs of the ring bench on this bias (`signoff sim signoff/godwit.toml ring --corner C
--out build/signoff/h6.ring.C`, 2026-12-21, the ring cell of 6a2747c, band caps in steps of 1.25):

| corner | kick_fmin_ghz (pre / slow) | vctrl_clamp_hi_v | f_vclamp_hi_b0_ghz | gmb_ms | vbp_win (bench, VBN held) | bench CPU |
|---|---|---|---|---|---|---|
| tt | 0.276 (0.687 / 0.276) | 0.416 | 0.378 | 0.467 | -0.24 .. +0.20 V | 419 s |
| ss_cold | 0.206 (0.353 / 0.206) | 0.366 | 0.208 | 0.379 | -0.24 .. +0.10 V | 597 s |
| ff | 0.448 (1.138 / 0.448) | 0.431 | 0.540 | 0.703 | -0.26 .. +0.15 V | 549 s |

Every ring row was met at the three corners. The bench's VBP sweep steps +0.10 then +0.15 V; at
ss_cold the ring turns between +0.12 and +0.13 V (scratch, VBN held, bands 0 and 7), above the
+0.106 V the clamp holds with 1 mA.

Other figures (scratch, 2026-12-21): gm_b with the clamp against the first cut at V_PRE: +0.15 %
(tt), +2 % (ss, 125 C leakage), < 0.1 % (ss_cold, ff); VBP's capacitance +2.7..3.9 fF (C2 is 60 fF).
EN = 0: supply current 0.06..2.1 uA over VCTRL 0..VDD at the four corners, below the first cut's or
within 13 nA of it. Start-up from EN (VCTRL 0.24 and 0.40 V): VBP within 20 mV of X 0.3..8.8 ns after
EN rises.

Left: the low side acts only where the replica level is above ~0.3 V; at V_PRE an UP pulse can pull
VBP to 0 V (the ring stays monotonic there: -0.24 V is the bench's lowest step). The 1 mA step
overshoots for ~0.1 ns. The window depends on VCTRL (table above): the model and the settle fit
must carry it as a function of VCTRL, or at least the V_PRE and slow-clamp rows per corner.

# jitter: 6.8 to 7.3 ps at 4 GHz, set by the bias amplifier more than by the ring

What failed: the jitter estimate (model/noise.py, 10 kHz..100 MHz at 4 GHz, N = 16, reference
noise-free) misses the 5 ps row at every corner. Runs: scratch driver on the cells of commit
bf009e8 with the headers of the ring bench's sign-off runs, op and loop from that run's figures
(band nearest 4 GHz, VCTRL for 4 GHz from K_V, CPC from the tt h table, t_rst 30 ps), 2026-12-21.

| corner | total (ps) | ring | bias | pump | div_obuf | ring stages L(1 MHz) (dBc/Hz) | Gamma_rms / Gamma_dc, stage 1 | stage 4 | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.29 | 3.86 | 6.16 | 0.55 | 0.11 | -72.6 | 0.66 / -0.073 | 0.43 / -0.024 | 86 |
| ss | 6.81 | 4.22 | 5.31 | 0.52 | 0.15 | -73.2 | 0.52 / -0.020 | 0.44 / -0.012 | 78 |
| ss_cold | 7.24 | 2.91 | 6.60 | 0.63 | 0.10 | -75.4 | 0.55 / -0.045 | 0.44 / -0.016 | 65 |
| ff | 7.28 | 3.92 | 6.11 | 0.53 | 0.11 | -71.3 | 1.17 / -0.212 | 0.43 / -0.037 | 71 |

Gamma is normalised to the node's swing (peak to peak) times its capacitance, read from each
kick's own 4 ps step. The model bench's first run on the working tree (ring with band caps on all
eight outputs, its own loop fit; build/signoff/me.model.tt) gave 7.39 ps at tt: ring 3.35, bias
6.56.

Cause: the bias term is the noise of the bias's own loop. At 10..16 MHz, around fN where the loop
stops high-passing VCO noise, the amplifier's first stage (PMOS pair Na1/Na2 on its 80 kohm tail,
1.7 uA a side at tt and 1.1 uA at ss_cold, and the mirror Nm1/Nm2) gives about 70 % of it at tt
and 65 % at ss_cold: its input noise reads as noise on VCTRL, and the amplifier puts it on VBN (and
through replica 2's tail on VBP) without C1 to filter it. Replica 1, the half stage the amplifier
compares with VCTRL, and the bias's VBF generator give most of the rest. The ring's share is that
of a 0.22 mW ring: its stages alone give L(1 MHz) = -72.6 dBc/Hz at tt (a figure of merit of about
152 dB).

What power buys (scratch copies of the cells, spice/ unchanged; same driver, tt and ss_cold):

| change | corner | ring (ps) | bias (ps) | total (ps) |
|---|---|---|---|---|
| none | tt | 3.86 | 6.16 | 7.29 |
| ring x2 (every ring fin and ring capacitor doubled) | tt | 2.77 | 6.19 | 6.80 |
| amplifier x2 (Rt halved; Na, Nm, Nme, Ns2, Nd fins and Cc doubled) | tt | 3.86 | 4.84 | 6.21 |
| ring x2, amplifier x4 | tt | 2.77 | 4.07 | 4.96 |
| none | ss_cold | 2.91 | 6.60 | 7.24 |
| ring x2, amplifier x4 | ss_cold | 2.17 | 4.87 | 5.37 |
| ring x2, amplifier x4, replica 1 and bias's VBF generator x4 | ss_cold | 2.17 | 3.83 | 4.45 |

Doubling the ring's current (the whole ring in parallel) takes 2.9 dB off the ring's share (2.6 dB
at ss_cold) and leaves the bias's as it is: no ring power alone meets 5 ps, since the bias share
is above it at every corner. Doubling the amplifier takes 2.1 dB off the bias's share at tt.

Fix (spice/bias.sp, first step): the noise the bias puts on VBN and VBP was taken apart by device
(each device's share of the rate noise on the lines, shaped by the loop, from the noise deck of the
model bench) on scratch copies of the cells, ss_cold, 2026-12-21:

| bias cells | ring (ps) | bias (ps) | total (ps) | largest shares of the lines' noise |
|---|---|---|---|---|
| first cut | 3.15 | 7.37 | 8.04 | amplifier pair and mirror 64 %, replica 1 17 %, VBF generators 10 % |
| amplifier, replica 1, VBF generator x4 | 3.17 | 4.04 | 5.18 | amplifier 48 %, replica 2 16 %, ring's VBF generator 18 % |
| amplifier x8, replica 1 and VBF generator x4 | 3.18 | 3.39 | 4.69 | amplifier 32 %, ring's VBF generator 23 %, replica 2 22 % |
| amplifier x16 (stage 2 x4), replica 1 and VBF generator x4 | 3.17 | 3.04 | 4.44 | ring's VBF generator 27 %, replica 2 25 %, amplifier 21 %, replica 1 20 % |

The amplifier's share is white (the pair and mirror at 1.1..1.7 uA a side, weak inversion), so it
falls as 1/I; replica 1's is mostly its tail's and loads' flicker, which falls with area. What was
built: the amplifier's stage 1 sixteen first-cut stages in parallel (5 kohm tail, 64-fin pair,
32-fin mirror, Cc 800 fF: same densities, same pole), stage 2 x8 (the note on the noise deck's
operating point at ff says why not x4), replica 1 and the bias's VBF generator x4. Replica 2 stays
(gm_b sets the loop's zero). Against the first cut (a .dc sweep of the bias alone at tt, ss,
ss_cold, ff), VBP moves by 2 mV or less over VCTRL = 0.18..0.50 V and VBN by 3 mV or less from
0.22 V; at 0.18 V VBN sits up to 8 mV higher (ss), with replica 1's X now nearer VCTRL (7.0 mV off
against 9.7 mV). A 20 mV VCTRL step settles VBN as before (2 % in 7.8 ns at tt, 8.9 ns at ss_cold,
no overshoot). With EN = 0 the bias draws 0.2..3.9 uA of leakage (first cut 0.2..3.6 uA).

Result: signoff sim signoff/godwit.toml model --corner C --out build/signoff/h8.model.C
(2026-12-21, spice/ of the working tree with this bias; the ring with bands on all eight outputs,
cp at y = 12/12). Before: the same run on scratch copies with the first-cut bias.

| corner | before total (ps) | ring | bias | after total (ps) | ring | bias | pump | fN N=16 (MHz) | zeta N=16 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.00 | 2.98 | 6.31 | 3.89 | 2.99 | 2.42 | 0.52 | 12.47 | 0.778 |
| ss | 6.83 | 3.97 | 5.51 | 4.62 | 3.95 | 2.30 | 0.66 | 10.04 | 0.856 |
| ss_cold | 7.23 | 2.85 | 6.62 | 3.98 | 2.86 | 2.71 | 0.58 | 13.07 | 0.772 |
| ff | 5.79 | 2.21 | 5.34 | 3.08 | 2.20 | 2.11 | 0.42 | 13.95 | 0.853 |

Power: the bias at VCTRL = 0.24 V (lock at 4 GHz, tt) takes 0.58 mA against 0.19 mA (an .op of
the bias alone): replica 1 +0.22 mA, VBF generator +0.08 mA, amplifier +0.09 mA; about 0.28 mW more.
Still open: ss misses the 4 ps stretch; there the ring's stages (3.4 ps) and the ring's own VBF
generator (its devices 42 % of the lines' noise at ss) are left, both in ring.sp.

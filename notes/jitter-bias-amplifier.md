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

Fix: open (bias.sp and ring.sp are not this note's files). The last row meets 5 ps at the worst
corner for about 0.4 mW more at tt: the amplifier's first stage at about 4.6 uA a side (ss_cold),
replica 1 and the bias's VBF generator four times wider at the same density (three more tails of
2I_D), the ring twice as wide (0.22 mW). The 4 ps stretch needs more of the same on the bias
(3.8 ps left at ss_cold) or a quieter first stage.

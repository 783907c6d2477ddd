# pfdcp: static phase error under seeded mismatch misses 20 ps at ss_cold

What failed: row static_phase (|mean| + 3 sigma at most 20 ps), pfdcp bench (the pump bench's
balance deck, pfd driving cp, win and ilock, VCTRL at V_PRE, CPC 16; every device seeded,
30 seeds, 15 mV/sqrt(nfin) a device instance), cells of commit 01a0579 for pfd, cp, win,
ilock and bias (not changed since).

| attempt | corner | run (2026-12-21) | mean | sigma | abs(mean) + 3 sigma | seeds beyond 10 ps |
|---|---|---|---|---|---|---|
| 1 | tt | signoff sim signoff/godwit.toml pfdcp --corner tt | -1.03 ps | 4.78 ps | 15.36 ps (met) | 3 (-11.6, -11.8, -12.9) |
| 1 | ss | same, --corner ss | -0.86 ps | 5.24 ps | 16.57 ps (met) | 2 (-12.7, -15.1) |
| 1 | ff | same, --corner ff | -0.97 ps | 3.97 ps | 12.87 ps (met) | 1 (-12.5) |
| 1 | ss_cold | same, --corner ss_cold | -2.42 ps | 9.31 ps | 30.33 ps (missed) | 4 (seed 28: -37.9; -20.3, -15.6, +10.4) |
| 1 | tt, cwire = 0.3 fF | same, --corner tt --at cwire=0.3e-15 | -2.26 ps | 6.48 ps | 21.68 ps (missed) | 3 (-16.5, -16.3, -20.2) |

Cause (ss_cold): one seed. Seed 28's main pump at VCTRL = V_PRE, CPC 16, held on (the model's
pump measurement, measure_blocks.pump, on the seeded netlist; scratch run 2026-12-21): UP
5.46 uA against DN 3.71 uA (ideal netlist 4.04 and 4.04 uA; seed 27: 4.70 and 4.46 uA), so the
replica loop does not hold up/down matching with that seed's offsets at ss_cold, and the pump
balances 38 ps off. Its charge did not change sign over -24..+16 ps; the bench reran it over
-64..+48 ps. Without seed 28 the other 29 give -1.19 ps mean and 6.56 ps sigma, 20.87 ps: the row
misses at ss_cold on them as well, by less (seeds at -20.3 and -15.6 ps).

Fix: not made within the task (cp was not this task's cell). To look at: the replica
amplifier's and the source mirror's headroom at ss_cold under an offset of a few sigma, and
the 1-fin devices of cp's reference chain (Nb1, Nb3: 15 mV sigma each).

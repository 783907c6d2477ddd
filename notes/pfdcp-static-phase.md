# pfdcp: static phase error under seeded mismatch misses 20 ps (ss_cold, attempt 1; ss with leakage, attempt 3)

What failed: row static_phase (|mean| + 3 sigma at most 20 ps), pfdcp bench (the pump bench's
balance deck, pfd driving cp, win and ilock, VCTRL at V_PRE, CPC 16; every device seeded, 30
seeds, 15 mV/sqrt(nfin) a device instance), cells of commit 01a0579 for pfd, cp, win, ilock and
bias (not changed since).

| attempt | corner | run (2026-12-21 unless named) | mean | sigma | abs(mean) + 3 sigma | seeds beyond 10 ps |
|---|---|---|---|---|---|---|
| 1 | tt | signoff sim signoff/godwit.toml pfdcp --corner tt | -1.03 ps | 4.78 ps | 15.36 ps (met) | 3 (-11.6, -11.8, -12.9) |
| 1 | ss | same, --corner ss | -0.86 ps | 5.24 ps | 16.57 ps (met) | 2 (-12.7, -15.1) |
| 1 | ff | same, --corner ff | -0.97 ps | 3.97 ps | 12.87 ps (met) | 1 (-12.5) |
| 1 | ss_cold | same, --corner ss_cold | -2.42 ps | 9.31 ps | 30.33 ps (missed) | 4 (seed 28: -37.9; -20.3, -15.6, +10.4) |
| 1 | tt, cwire = 0.3 fF | same, --corner tt --at cwire=0.3e-15 | -2.26 ps | 6.48 ps | 21.68 ps (missed) | 3 (-16.5, -16.3, -20.2) |
| 2 | tt | signoff sim signoff/godwit.toml pfdcp --corner tt (2026-12-22) | -0.33 ps | 2.21 ps | 6.95 ps (met) | 0 (least -6.4) |
| 2 | ss | same, --corner ss (2026-12-22) | -0.53 ps | 2.80 ps | 8.93 ps (met) | 0 (least -8.2) |
| 2 | ff | same, --corner ff (2026-12-22) | -0.41 ps | 1.69 ps | 5.47 ps (met) | 0 (least -4.8) |
| 2 | ss_cold | same, --corner ss_cold (2026-12-22) | -0.81 ps | 3.25 ps | 10.56 ps (met) | 0 (seed 4: -9.1; seed 28: -7.2) |
| 2 | tt, cwire = 0.3 fF | same, --corner tt --at cwire=0.3e-15 (2026-12-22) | -1.28 ps | 2.97 ps | 10.19 ps (met) | 0 (least -9.4) |

Cause (ss_cold), found in attempt 2: two, compounding in seed 28 (scratch runs of the pfdcp
bench's own flattened balance deck for that seed, ss_cold, 2026-12-22: its operating point at
rest with PFD_EN low, and its balance over -64..+48 ps).

1. The main pump's current. Seed 28's sink (and so its replica-matched source) carries 0.57 uA at
   rest against 4.04 uA on the ideal netlist. cp's reference chain runs in weak inversion at
   ss_cold (VBU 0.272 V ideal), where about 15 mV of threshold halves a current: Nb2 takes 9.26
   uA against 16.26 uA (VBN 23 mV low from the bias's own draws), the 1-fin Nb3 (-18.7 mV) passes
   0.33 uA where 16:1 gives 0.58 uA, and the 4-fin Nb4 (+16.6 mV) against Nu4 cuts the rest to
   0.57 uA. A fixed charge a cycle then costs 7 times the phase error it costs at 4 uA.
2. Replica amplifier 1's offset. Its input pair and loads, 2 fins each (about 19 mV sigma of
   input offset by the fin count), hold VR1 at 0.2184 V against VCTRL 0.2390 V in seed 28 (Na1
   +23.7 mV); ideal VR1 is 0.3 mV off. At rest NS and PS sit at VR1's level, and each pulse steps
   them to VCTRL, carrying that step's charge into C1 whatever the pump's current.

The amplifier's headroom did not limit: its tail (Na5) sits at 24 mV, the same in the ideal and
the seeded decks (seeds 27 and 28), and its loop holds there. Attempt 1's reading of UP 5.46 uA
against DN 3.71 uA was not one pump: measure_blocks.pump puts the UP and DN polarities on two cp
instances, which a seeded netlist draws apart.

Seed 28's balance over -64..+48 ps, one change after another (same draws, since a draw scales
with its sigma; the bench's own run of attempt 2 gives -7.24 ps over its first errors):

| cells | sink at rest | VR1 - VCTRL | main pump balance |
|---|---|---|---|
| as in attempt 1 | 0.57 uA | -20.6 mV | -37.90 ps |
| Nb3 4 fins, Nb4 16 fins | 1.10 uA | -20.9 mV | -22.40 ps |
| and Na1, Na2 8 fins | 1.10 uA | -10.8 mV | -8.00 ps |
| and Na3, Na4 8 fins (attempt 2) | 1.10 uA | -10.6 mV | -7.70 ps |
| ideal netlist, attempt 2 | 4.04 uA | -0.1 mV | -0.04 ps |

Fix (attempt 2, cp): the reference chain's second mirror at four times the fins with its ratios
kept (Nb3 4 fins, Nb4 16 fins: 2I_D/192 a fin at VBU as before, 2I_D/12 in that branch), and
replica amplifier 1's pair and loads at 8 fins (Na1..Na4). Amplifier 2 (the resistor pump's,
about 80 uA) is unchanged: that pump balances within -4.9..+0.8 ps over the 30 seeds at ss_cold.
pfdcp bench above, every corner met.

Pump bench with attempt 2 against the cells of attempt 1 (signoff sim signoff/godwit.toml pump
--corner C, 2026-12-22; attempt 1 from a copy of commit b7345ef):

| corner | pump_balance (ps), 1 / 2 | pump_gap (ps), 1 / 2 | replica_pm (deg), 1 / 2 | idle power, CPC 51 (uW), 1 / 2 |
|---|---|---|---|---|
| tt | 0.389 / 0.288 | 1.370 / 1.269 | 64.7 / 73.4 | 114.8 / 119.1 |
| ss | 0.492 / 0.023 | 1.733 / 1.263 | 55.8 / 66.2 | 82.4 / 85.8 |
| ss_cold | -0.195 / -0.237 | 1.537 / 1.494 | 60.3 / 71.6 | 67.5 / 70.2 |
| ff | 0.101 / 0.024 | 0.901 / 0.824 | 73.9 / 70.7 | 178.0 / 184.7 |

Every row met at every corner (limits: -2..+2 ps, 3 ps, 45 deg); the pumps' idle power stays
within the architecture's 0.2 mW. Model bench at tt (signoff sim signoff/godwit.toml model
--corner tt, 2026-12-22): every row met, against the same bench on a copy of commit b7345ef
(attempt 1's cells):

| figure, tt | attempt 1 | attempt 2 |
|---|---|---|
| fN, N = 8 / 16 (MHz) | 12.8665 / 12.6790 | 12.8668 / 12.6793 |
| zeta, N = 8 / 16 | 0.7712 / 0.7539 | 0.7711 / 0.7539 |
| lock, fast / no injection (us) | 0.188 / 0.188 | 0.188 / 0.188 |
| N that fail | 0 | 0 |
| jitter (ps), of it the pumps | 4.035, 0.745 | 4.042, 0.779 |
| supply_step (ps) | 21.70 | 21.70 |
| analog area (um2) | 2966.51 | 2966.68 |

The stretch row jitter_stretch (4 ps) misses at tt with both (4.035 and 4.042 ps); not run: the
model bench at ss, ss_cold and ff, the settle, loop and buffer benches.

## Attempt 3: leakage and the logic's code (design review, section Review of the logic and margins landing, L4)

What was wrong: the bench balanced at V_PRE with CPC 16 and took the idle current out of each
cycle's charge, so leakage onto VCTRL and the code the logic writes at each N were left out.

Bench change (attempt 3): band search's model on this corner's ring (model/band_search.py: band,
CPC from the register defaults' table, VCTRL where the band runs at N x 250 MHz) gives every N's
lock point; the balance deck there has lf (PRESET low) and bias on VCTRL as in the loop; the
charge of a loop cycle is the deck's 0.5 ns cycle as run plus the operating point's idle current
over the rest of the 4 ns cycle. The deck's 1 Gohm shunt at VCTRL (ngspice rshunt, no cell's) is
taken out. The nominal deck runs at every N; the worst N (largest balance, leakage in) takes the
flattened check and the 30 seeds. Cost (runs below, two ngspice runs at once, the machine shared):
16.1, 14.2 and 14.1 CPU minutes, 9.0, 7.9 and 7.8 minutes of wall at tt, ss_cold and ff, against
8.4, 10.4 and 9.8 CPU and 4.8, 6.3 and 6.0 wall in S10; the ss run stopped with its error after
about 7 minutes. The pump bench is unchanged (signoff sim signoff/godwit.toml pump --corner tt,
2026-12-22: main balance 0.28825 ps, gap 1.2688 ps, as in S10).

Nominal decks, every N (runs below): idle current onto VCTRL and the main pump's balance

| corner | N: band, CPC, VCTRL | idle current | balance, leakage in / out | worst N |
|---|---|---|---|---|
| ss | 8..16: bands 4..7, CPC 20..25, 0.192..0.258 V | +3.5..+9.7 nA | +0.47..+3.21 / -0.94..-1.20 ps | 12 (band 5, CPC 20, 0.1919 V): +3.21 / -1.02 ps |
| ss_cold | 8..16: bands 5..7, CPC 25..31, 0.221..0.255 V | -1.5..-1.8 nA | -2.22..-2.35 / -1.39..-1.63 ps | 15 (band 7, CPC 27, 0.2321 V): -2.35 / -1.63 ps |
| tt | 8..16: bands 2..5, CPC 14..17, 0.222..0.265 V | -1.6..-1.9 nA | -0.50..-0.80 / -0.01..+0.42 ps | 13 (band 4, CPC 15, 0.2341 V): -0.80 / -0.01 ps |
| ff | 8..16: bands 0..3, CPC 8..10, 0.239..0.279 V | -1.7..-2.0 nA | +0.18..+0.72 / +1.11..+1.68 ps | 15 (band 3, CPC 10, 0.2792 V): +0.72 / +1.67 ps |

Row static_phase, before (S10: V_PRE, CPC 16, idle current out) and after (attempt 3, worst N,
leakage in), signoff sim signoff/godwit.toml pfdcp --corner C --out build/signoff/spe-C-5,
2026-12-22:

| corner | before | after: mean, sigma | after: abs(mean) + 3 sigma | same seeds, idle current out |
|---|---|---|---|---|
| ss | 8.929 ps | not measured: seed 3 has no balance; the other 29: +5.73, 6.08 ps | 23.97 ps over 29 seeds (missed) | - |
| ss_cold | 10.56 ps | -2.16, 2.71 ps | 10.28 ps (met) | 9.68 ps |
| tt | 6.946 ps | -0.87, 2.59 ps | 8.65 ps (met) | 8.13 ps |
| ff | 5.473 ps | +0.61, 2.85 ps | 9.15 ps (met) | 10.95 ps |

Seeds at ss (N = 12, VCTRL 0.1919 V): the idle current is +6.9..+21 nA in 27 seeds, +51 nA (seed
10: +16.9 ps), +68 nA (seed 19: +30.1 ps), and +22.35 uA in seed 3, which no phase error balances
(89 fC a loop cycle; the wide errors reach 64 ps). A DC sweep of seed 3's flattened deck (scratch,
ss, 2026-12-22) crosses 1 uA into VCTRL at 0.202 V, rising to 156 uA at 0.14 V; the nominal bias's
fast VCTRL clamp crosses 1 uA at 0.147 V (the bench's own clamp run). Size and shape are the fast
clamp's: its edge moves about 55 mV with the draws, and N = 12 and 15 lock 45 mV above its nominal
edge. In the loop that seed would not lock at N = 12. The same sweep with only some of seed 3's draws
kept (scratch, ss, 5 mV steps, 2026-12-22):

| draws kept | 1 uA edge |
|---|---|
| none | 0.145 V |
| bias's only | 0.200 V |
| the pair and both k mirrors (Nl1..Nl6) | 0.195 V |
| the pair alone (Nl1, Nl2) | 0.160 V |
| Nl3, Nl4 alone (k mirror of I1, 4 : 8 fins) | 0.160 V |
| Nl5, Nl6 alone (k mirror of I2, 4 : 8 fins) | 0.170 V |
| the references (Nnd, Nrh, Nlt, Nfe, Nfh) | 0.155 V |

Each stage of the clamp's comparison moves the edge 15 to 25 mV with draws of 3 to 11 mV: the
mirrors carry a threshold error as a ratio error (weak inversion at ss, 125 C), which the pair's
3:2 balance turns into nVt ln(ratio) at its input. Not fixed here: open (the bias cell's fast clamp, or band search's lock points further from it at
ss).

At tt, ss_cold and ff the idle current onto VCTRL is -1.5..-2.0 nA (into the cells) and nearly
proportional to VCTRL; at ss it is +3.5..+9.7 nA (out of the cells), largest at the lowest VCTRL.
Not run: the seeds at any N but the worst one; the choice of N by the nominal balance leaves out
that sigma grows as CPC falls (ff: CPC 8 at N = 12).

The balance deck's charge depends on the errors run (the cycles before, and the line between two
errors): the same flattened ss_cold deck over errors 2 ps apart (an earlier version of this bench
whose seeds ran about the nominal balance, run spe-ss_cold-1, 2026-12-22) balanced at -2.11
against -2.45 ps. The flattened check and the seeds therefore run over the nominal deck's errors.

# bias: the VCTRL clamps cycle under a pump

What failed: no row; seen in the div bench's ring runs at the slow clamp (100 uA pushed into
VCTRL, lf's C1 on it): VCTRL did not settle but swung 0.371..0.461 V at tt (sign-off runs
`signoff sim signoff/godwit.toml div --corner C --out build/signoff/h9.div.C`, 2026-12-21, file
lo.dat of each run, after the ring's second crossing):

| corner | DC level (ring bench) | VCTRL in the div run | mean | ring, first three periods |
|---|---|---|---|---|
| tt | 0.4161 V | 0.371..0.461 V | 0.416 V | 0.370 0.363 0.398 GHz |
| ss | 0.4142 | 0.397..0.437 | 0.418 | 0.308 0.312 0.313 |
| ss_cold | 0.3655 | 0.316..0.415 | 0.364 | 0.191 0.212 0.212 |
| ff | 0.4309 | 0.358..0.484 | 0.420 | 0.542 0.623 0.646 |

The bias and lf alone do the same (scratch, 100 uA into or out of VCTRL, no ring, 20 ns,
2026-12-21):

| corner, clamp | VCTRL | mean | cycle |
|---|---|---|---|
| tt, slow | 0.371..0.461 V | 0.416 V | 1.70 ns |
| ff, slow | 0.358..0.484 | 0.421 | 1.62 |
| tt, fast | 0.099..0.192 | 0.146 | 1.59 |
| ff, fast | 0.108..0.230 | 0.168 | 1.47 |

Cause: each clamp is a comparator and a switch, so it acts as a bang-bang loop with a delay. The
comparators' tails carry 0.41 uA (slow side) and 0.62 uA (fast side) at tt (scratch .op with VCTRL
at 0.4161 V, Rth and Rtl 500 kohm). In the tt cycle OHB rose only when VCTRL was 44 mV above the
DC level (at 0.4603 V every cycle) and fell 45 mV below it (0.3711 V): VCTRL climbs at 0.083 V/ns
(100 uA into C1, 1.2 pF) and falls at 0.171 V/ns while Nhc sinks (about 0.3 mA), so the swing is
the comparator's delay times those slopes.

Consequences: at the slow end the ring's period moves up to 10 % from one period to the next
(tt); at ff the fast clamp lets VCTRL reach 0.108 V, 45 mV under its level, where the bias cell's
comment has the stages losing gain. The div bench's f_ring_hi comes from two periods inside one
1.5 ns cycle, so it falls at one phase of the cycle. The rows as judged are met (ring, drift and
div at the four corners, notes: "ring and drift benches: the usable range's slow end judged beyond
the slow VCTRL clamp").

Fix: each clamp is now proportional (the bias cell, "VCTRL clamps"): the pair's difference
current, 2 (I1 - I2), folds into a diode that the clamp device mirrors (M ~ 50 slow, 32 fast).
Below the balance the diode node sits at the rail (clamp off); past it the clamp current grows
with VCTRL and no node of the loop is high-impedance, so the loop (clamp conductance into C1)
crosses over below the diode node's pole. The pairs are 3:2, so the balance sits nVt ln 1.5
inside RH and RL and 100 uA is held near the old levels. The fast clamp device is pmos_sram, the
kit's highest-Vt PMOS: it leaks 0.28 nA a fin at ss, 125 C, against 0.9 for rvt, and still holds
0.1 mA at ss. The off-side mirrors are wide and a keeper (a copy of I1 against 0.75 I2, an
inverter and one device) holds each diode node at its rail while I1 < 0.75 I2, since at 125 C the
pair's tail kept the node off the rail far inside the balance. The fast clamp's reference RL got a
filter capacitor on the way (notes: "bias: the fast clamp's reference RL jumped at the div
bench's start").

Scratch checks, bias + lf (C1, C2), PRESET = 0, a current stepped into (slow clamp, from 0.36 V)
or out of (fast clamp, from 0.20 V) VCTRL at 1 ns, 30 ns, trap, 5 ps at most; corner headers as
signoff writes them (2026-12-21, cells of 3f3ab40, build/scratch/clampchk2.py, not committed).
Settling: the last time VCTRL is more than 1 mV from its final value, counted from t = 0 (the step
is at 1 ns); overshoot past the final value. With 100 uA:

| corner | slow clamp: VCTRL over the last ns | settling | overshoot | fast clamp: VCTRL over the last ns | settling | overshoot |
|---|---|---|---|---|---|---|
| tt | 0.4110 V (p-p < 0.01 mV) | 2.3 ns | 16.5 mV | 0.1354 V (< 0.01 mV) | 2.6 ns | 14.2 mV |
| ss | 0.4074 (< 0.01 mV) | 2.3 | 11.1 | 0.0945 (0.01 mV) | 3.5 | 0.5 |
| ss_cold | 0.3670 (< 0.01 mV) | 1.6 | 4.4 | 0.1439 (< 0.01 mV) | 2.8 | 11.7 |
| ff | 0.4249 (< 0.01 mV) | 2.1 | 19.2 | 0.1512 (< 0.01 mV) | 1.9 | 20.2 |

With 5, 20 and 300 uA the same deck settles at every corner too (p-p over the last ns at most
0.02 mV; settling 1.5..18 ns at 5 uA, 1.6..12.6 ns at 300 uA), except that 300 uA pulled out at
ss is beyond the fast clamp (188 uA at VCTRL = 0 V; the old clamp held 206 uA there) and VCTRL
runs to -0.30 V. Before the fix the 100 uA deck cycled at tt: 0.3817..0.4606 V (slow) and
0.1106..0.1811 V (fast) over the last ns.

Clamp current against VCTRL, bias alone, DC sweep in 1 mV steps (rshunt 1 Gohm as in the benches);
VCTRL where the clamp carries 10 nA, 1 uA (what model/measure_blocks.py clamp_levels reads) and
100 uA (what the ring bench's vclamp reads):

| corner | fast 100 uA / 1 uA / 10 nA, before | after | slow 10 nA / 1 uA / 100 uA, before | after |
|---|---|---|---|---|
| tt | 0.141 / 0.142 / 0.142 V | 0.135 / 0.156 / 0.160 V | 0.416 / 0.416 / 0.417 V | 0.396 / 0.400 / 0.411 V |
| ss | 0.113 / 0.122 / 0.133 | 0.094 / 0.146 / 0.174 | 0.408 / 0.413 / 0.415 | 0.381 / 0.389 / 0.408 |
| ss_cold | 0.156 / 0.156 / 0.156 | 0.143 / 0.166 / 0.168 | 0.366 / 0.366 / 0.366 | 0.353 / 0.355 / 0.367 |
| ff | 0.152 / 0.153 / 0.153 | 0.151 / 0.164 / 0.166 | 0.431 / 0.431 / 0.431 | 0.416 / 0.418 / 0.425 |

Net current into VCTRL inside the range (same sweep; > 0 sourced):

| corner | 0.20 V | 0.25 V | 0.30 V | 0.35 V |
|---|---|---|---|---|
| ss, before | -2.5 nA | -3.6 | -4.6 | -5.6 |
| ss, after | +6.0 | +1.9 | -0.5 | -3.8 |
| tt, ss_cold, ff, after | -0.6 | -0.7..-0.8 | -0.9..-1.0 | -1.1..-1.3 |

Weighed: the 100 uA levels stay within -7..+1 mV (slow) and -19..-1 mV (fast) of the old ones,
so the ring and drift benches' usable range and band 0's frequency at the slow end barely move.
The soft onset comes out of the range where the loop can rest: the clamps carry 1 uA 7..19 mV
(slow) and 13..52 mV (fast, 52 at ss) inside their 100 uA levels, and the model's grid, kept 10
mV inside the 1 uA edges, runs 0.166..0.390 V at tt against 0.152..0.406 V before; at ss its fast
end (0.156 V) still sees 0.1 uA. With EN = 1 the bias draws 49 uA more at tt (646 against 597 uA
at VCTRL = 0.25 V; 31..64 uA more over the corners); with EN = 0, 0.12..1.19 uA (before
0.06..2.05 uA).

Tried and not kept (same scratch deck, 2026-12-21): k = 1, pairs of 3 and 2 fins (moderate
inversion): 1 uA to 100 uA over 30..65 mV, and the fast clamp short of 100 uA at ss; k = 4: no
sharper at ss (the limit there is the clamp device's drive), 19..39 uA more supply; rvt fast clamp
(24 fins, l = 21n): about 20 nA off at ss, 23 nA at 0.25 V and 67 nA at 0.20 V; a 48:32 fast pair:
no gain at ss, the 100 uA level fell to 0.102 V; the offset put in the off-side mirror (1.5x)
instead of the pair: the same balance needs the same ratio either way, and set the other way it
moved the 100 uA levels out by 21..76 mV; the clamps without keepers and with 8- and 16-fin
off-side mirrors (e8ba41c): +16.4 nA at 0.20 V and -10.9 nA at 0.35 V at ss, 10 nA edges at 0.216
and 0.348 V there.

Benches on the cells of 3f3ab40 (`signoff sim signoff/godwit.toml BENCH --corner C --out
build/signoff/bias.BENCH.C`, 2026-12-21), every row met; sign-off run S4 in brackets:

| row or figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| range_low (GHz) | 0.3995 (0.3783) | 0.3393 (0.3221) | 0.2034 (0.2078) | 0.5852 (0.5405) |
| range_high (GHz) | 8.419 (8.419) | 5.215 (5.215) | 5.542 (5.419) | 13.63 (13.62) |
| band_overlap (%) | 130.4 (136.8) | 83.0 (88.5) | 145.9 (140.4) | 160.0 (169.9) |
| preset_reach (%) | 37.71 (37.71) | 16.34 (16.34) | 53.72 (50.3) | 45.47 (45.38) |
| band_cover (%) | 10.73 (10.73) | 12.06 (12.06) | 10.93 (10.93) | 9.43 (9.43) |
| band_margin (%) | 27.52 (27.52) | 9.61 (9.61) | 38.55 (35.46) | 37.61 (37.52) |
| kick_runs (GHz) | 0.2936 (0.2764) | 0.2445 (0.2762) | 0.2043 (0.2062) | 0.4506 (0.4474) |
| band_drift, least margin (%) | 0, 5.78 (5.78) | 0, 2.88 (2.88) | 0, 2.88 (2.88) | 0, 6.93 (6.93) |
| vctrl_clamp_hi_v / vctrl_clamp_lo_v | 0.4110 / 0.1354 | 0.4074 / 0.0947 | 0.3670 / 0.1440 | 0.4249 / 0.1512 |
| i_vclamp_at_vlo_na (clamp current at the range's fast end) | 26312 | 317 | 72846 | 100021 |
| divider: errors; f_ring_hi / f_ring_lo (GHz) | 0; 8.333 / 0.3889 (0; 8.376 / 0.3797) | 0; 5.184 / 0.3318 (0; 5.197 / 0.3125) | 0; 5.366 / 0.2015 (0; 5.432 / 0.2116) | 0; 13.56 / 0.5749 (0; 13.64 / 0.6344) |

The ring bench takes the usable range's fast end as 0.15 V or the fast clamp's 100 uA level,
the higher: at ss_cold that end moved from the clamp's 0.156 V to 0.15 V, where the soft clamp
carries 73 uA, hence the higher range_high, preset_reach and band_margin there. The div bench
reads f_ring_hi low on these clamps (notes: "div bench: the ring's fast-end run ended above the
soft fast clamp's level"). model/measure_blocks.py clamp_levels on the same netlists: fast / slow
edge 0.156 / 0.400 V (tt), 0.146 / 0.390 (ss), 0.166 / 0.356 (ss_cold), 0.164 / 0.418 (ff), so
its grid runs 0.166..0.390, 0.156..0.380, 0.176..0.346, 0.174..0.408 V (before: 0.152..0.406,
0.150..0.404, 0.166..0.356, 0.162..0.422).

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

Fix: not made here (the clamps act in every loop bench; a change is the lead's call). The clamp
loop, gm of the switch times the comparator's gain into C1, must cross over below the
comparator's bandwidth: a proportional clamp (a device that opens gradually past RH and RL, or
the comparators driving Nhc and Nlc through a gain of a few), not a switch. A faster comparator
and a weaker switch would only shrink the swing.

# cp: the replica loops had 2..24 degrees of phase margin (K4)

What failed: each pump's replica loop (amplifier into VPC with Cc1 on it, the PMOS source into
the dummy node VR1 with Cr1 on it; loop 2 alike on VPB2 and VR2) had 2.3..13 degrees of phase
margin (main) and 7..24 degrees (resistor pump): a lone UP rang VR1 and VPC for tens of ns.
Cause: two integrating nodes, VPC and VR1, each between current sources, and nothing to
give the loop a zero.
Fix: Rz1 = Rz2 = 20 kOhm in series with Cc1 and Cc2 (400 fF): a zero at 20 MHz at tt. Above it
the loop has one integrator (VR1), so its crossover moves with the PMOS source's gm, 17..570 MHz
over corners and codes, below the poles at the amplifier's mirror and at VPC's gate load. Cc1,
Cc2, Cr1 and Cr2 now return to VDD, as VCTRL's C1 and VBP's C2 (K2).

Pump bench, loop broken at each PMOS source's gate (Middlebrook's double injection), VCTRL at
V_PRE, pumps idle, CPC 5 and 51 (the least and greatest of band search's table over N = 8..16
and every band: a superset of the codes band search uses); the resistor pump does not depend on
CPC (`signoff sim signoff/godwit.toml pump --corner C --out build/signoff/pre2.pump.C`, the cell
as landed, and `... post.pump.C`, this cell; 2026-12-21). Phase margin in degrees, crossover in
MHz.

| corner | main CPC 5, before / after | main CPC 51, before / after | resistor, before / after |
|---|---|---|---|
| tt | 3.0 at 26.7 / 64.7 at 39.3 | 7.8 at 64.1 / 83.3 at 205.6 | 11.8 at 51.1 / 80.7 at 131.7 |
| ss | 6.2 at 13.9 / 55.8 at 17.1 | 13.4 at 34.2 / 84.6 at 86.1 | 23.6 at 25.4 / 84.9 at 50.4 |
| ss_cold | 2.3 at 16.6 / 60.3 at 22.9 | 5.7 at 40.3 / 82.9 at 117.6 | 6.8 at 32.8 / 79.4 at 78.4 |
| ff | 2.4 at 57.6 / 74.2 at 109.0 | 6.0 at 134.6 / 79.4 at 569.2 | 8.3 at 109.0 / 73.9 at 367.9 |

The review's failing case, cp and bias at tt, CPC 15, VCTRL held at 0.239 V, one 1 ns UP at
10 ns (scratch deck on the pump bench's tt netlists, trap, 4 ps maximum step, 2026-12-21):

| node | peak excursion, before / after | last beyond 1 mV, before / after |
|---|---|---|
| VR1 | 31.1 / 24.7 mV | past 210 ns (4.3 mV at 200 ns) / 29.5 ns |
| VPC | 9.9 / 18.1 mV | past 210 ns / 16.5 ns |
| VR2 | 70.8 / 51.9 mV | 122 ns / 32.1 ns |
| VPB2 | 17.7 / 38.2 mV | 88 ns / 15.3 ns |

The zero resistor doubles the first kick on the PMOS gates (the amplifier's current through
Rz) but clears it within about 20 ns of the pulse, where before it rang for over 200 ns.
Not run here: the margins at the ends of the usable VCTRL range.

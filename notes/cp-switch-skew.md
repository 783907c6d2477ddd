# cp: each pump balanced at its own phase error (K1)

What failed: the pump bench on the cell as landed put the main pump's zero-charge error near
-8 ps and the resistor pump's near +2.5 ps, so at rest the resistor pump left I_CP2 times the
gap on VBP every cycle (0.61 fC at ss): the reference spur missed at ss (-30.8 dBc in S4) and
the static phase budget lost 7..10 ps before any mismatch.
Cause: the main pump's switches took UP and UPB straight from the PFD, and UPB (the flip-flop's
node) runs one inverter ahead of UP, so the sink was steered to VCTRL one inverter early and
the loop rested with FB ahead; the resistor pump's local inverters reversed the order.
Fix: one matched-complement generator each for UP and DN (an inverter against a pass gate,
a weak cross-coupled pair, equal buffers) drives the switches of both pumps, fed from UPB and
DNB (note: the switch drivers narrowed the PFD's short pulses). Tried and not kept: buffers skewed for make-before-break
(4:2 fins) moved both balance points by +1.7 ps (main +2.5 ps at tt) and widened the gap.

Pump bench, VCTRL at V_PRE, CPC 16, REF period 0.5 ns (`signoff sim signoff/godwit.toml pump
--corner C --out build/signoff/pre2.pump.C`, the cell as landed, and `... post.pump.C`, this
cell; 2026-12-21). Balance points in ps; gain: charge slope within 5 ps of zero error over the
slope beyond 8 ps.

| corner | main, before / after | resistor, before / after | gap, before / after | gain main, before / after |
|---|---|---|---|---|
| tt | -8.05 / +0.39 | +2.38 / -0.98 | 10.43 / 1.37 | 1.08 / 1.16 |
| ss | -9.24 / +0.49 | +2.52 / -1.24 | 11.76 / 1.73 | 1.08 / 1.11 |
| ss_cold | -9.49 / -0.19 | +3.44 / -1.73 | 12.94 / 1.54 | 1.08 / 1.07 |
| ff | -7.12 / +0.11 | +2.17 / -0.80 | 9.30 / 0.90 | 1.12 / 1.13 |

The resistor pump's charge on VBP at rest, I_CP2 times the gap: 0.61 fC before, 0.09 fC after
at ss (I_CP2 52 uA). Not run here: the mismatch spread of the balance points (the pfdcp bench).

Settle bench at ss, N = 16 (`signoff sim signoff/godwit.toml settle --corner ss --at ndiv=16
--out build/signoff/cp.settle.ss`, 2026-12-21; before: sign-off run S4):

| figure | before (S4) | after |
|---|---|---|
| static offset of the settling run (ps) | -11.42 | -1.65 |
| largest phase error, 32 cycles after lock (ps) | 13.68 | 2.19 |
| reference spur, whole deck from rest (dBc) | -30.84 | -31.84 (missed, limit -35) |
| 2 % settling, transistors / model (ns) | 72.12 / 73.09 | 62.39 / 73.38 |
| agree_settle, agree_overshoot, agree_short (%) | 1.34, 14.29, 4.49 | 17.61, 4.99, 2.48 |

The spur did not follow the gap: in the whole-deck run from rest the PFD error went -1.7, -7.3,
-12.7, -16.1, -18.2, -18.9, -18.8, -18.1, -16.7, -15.2, -13.4 ps over its eleven REF edges, a
start transient that the spur's eight cycles fall in (S4: -11.4 to -18.5 ps); at the settling
run's rest the pumps' balance points leave about 0.02 fC a cycle on VBP. The transistor loop now
rests near zero error, where the pumps' gain is 1.1x the large-signal gain (the likely cause: it settles 15 %
faster than the model, which takes the large-signal gain).

# div bench: the ring's fast-end run ended above the soft fast clamp's level

What failed: on the proportional VCTRL clamps the div bench's ring run at the fast clamp (band 7,
100 uA pulled out of VCTRL, four crossings from bias's operating point at VCTRL = 0.16 V) ended
with VCTRL at 0.159 / 0.137 / 0.159 / 0.176 V at tt / ss / ss_cold / ff, where the clamp holds
the 100 uA at 0.135 / 0.094 / 0.143 / 0.151 V, so the bench read the ring's highest reachable
frequency low (8.333 / 5.184 / 5.366 / 13.563 GHz against 8.376 / 5.197 / 5.432 / 13.64 in
sign-off run S4) and tested the divider below what the ring reaches; the row divider was met
(`signoff sim signoff/godwit.toml div --corner C --out build/signoff/bias.div.C`, 2026-12-21,
cells of 3f3ab40).

Cause: the run lasts four ring periods (0.3..0.8 ns), and with a soft clamp the start at 0.16 V
sits inside the clamp's onset (1 uA at 0.156..0.166 V): at the uic start the clamp's wide mirror
nodes take a charge kick (ML2 at 1.10 V at t = 0 at tt), its diode node falls, the clamp pulls
VCTRL up for a few hundred ps, and the pump's 100 uA (83 mV/ns on C1) cannot bring it down to
the level within the run. With the old comparator clamp 0.16 V was outside the clamp.

Fix: open. Tried (bench change, not kept): the fast-end run started from the fast clamp's own
level (bias and lf, DC, the pump's 100 uA pulled out: 0.135 / 0.095 / 0.144 / 0.151 V). VCTRL
still ended 10..22 mV above it (0.154 / 0.109 / 0.156 / 0.173 V), since the uic start's charge
kick on the clamp's wide mirror nodes lifts it within the run; f_ring_hi read 8.497 / 5.468 /
5.638 / 13.600 GHz and the divider held at tt, ss and ss_cold (errors 0, test at 9.346, 6.015 and
6.202 GHz), but at ff the pilot at the slow end stopped on "timestep too small" (7.9 of 10.1 ns) and the bench
failed (`signoff sim ... div --corner C --out build/signoff/bias.div2.C`, 2026-12-21). Left for
the bench: a fast-end run started from a state that is settled with the ring running (or long
enough to settle, about 3 ns), and a retry of the pilot at half the step.

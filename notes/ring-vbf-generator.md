# ring and bias: the VBF generator first tracked the replica poorly

What failed: the first VBF generator (pmos_lvt 2 fins at VBP into an nmos_lvt 3-fin diode, l = 42n)
tracked the replica's VBN(VCTRL) within 25 mV on its own (scratch DC sweeps at tt, ss, ss_cold, ff,
2026-12-20), but once bias's enable switch (pmos_lvt 4 fins) sat in series it read 30..50 mV low at
tt, so the amplifier's 3 trim fins carried far more than their share (VBN 0.54 V against VBF 0.41 V
at VCTRL = 0.17 V). With 3 PMOS fins into 3 diode fins it read about 100 mV high and pushed VBN to the
bottom of its range.
Cause: the generator's current goes as its PMOS fins over its diode fins, and the series switch's
drop (up to 45 mV at the fast end) takes from the PMOS's gate drive.
Fix: pmos_lvt 3 fins into a 4-fin diode, with an 8-fin switch in series, the same in all four copies
(ring: switch always on; bias, ilock: the enable; cp: always on). Error against the replica's VBN:
-26..+13 mV over 0.17..0.46 V at the four corners (scratch DC sweeps, 2026-12-20); at tt, VCTRL =
0.25 V, VBN = 0.378 V against VBF = 0.392 V.

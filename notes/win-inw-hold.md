# win: INW is not held over the REF rising edge

What failed: in the whole transistor loop (tt, N = 16, scratch run of bench/loop.py, 2026-12-20)
the loop settled inside the window from about 330 ns on, but the lock-detect stand-in, sampling
INW 1 ns after each REF rising edge, never counted a cycle: INW rose to 0.65 V 30 ps after each
REF falling edge and fell to about 0.33 V at the next REF rising edge (design review, finding R6).

Cause: INW and OUTL came out of TSPC registers clocked on REF's falling edge; their last stage is
dynamic, and its node shares charge when REF rises, so the flag was valid only from the falling
edge to the next rising edge, not "held for the next cycle" as the architecture's win row says.

Fix (spice/win.sp): each flag goes through a static master-slave register on REF's falling edge,
C2MOS stages with clocked keepers (no ratioed fight, every node driven in both clock phases).
The master is open while REF is high, when the flags evaluate; the slave holds over REF's rising
edge. D = FP.~FW.EN for INW and FL.EN for OUTL, so EN = 0 clears both at the next REF falling
edge, as before. The clear pulse comes from CK, so it can lower D only after CK has shut the
master's pull-up: D falls 18 / 25 / 33 / 29 ps after CK rises (ff / tt / ss / ss_cold).

The flags now change only at REF falling + t_cq and hold for one whole REF period. Around a REF
rising edge they are valid from 2000 - t_cq ps before it to 2000 + t_cq ps after it, and they carry
the event of the previous rising edge. A reader clocked on REF's rising edge has at least 1.94 ns
of setup and 2.0 ns of hold; the lock-detect stand-in may sample anywhere from 0 to 2.0 ns after
REF's rising edge (100 ps in the bench) as well as 1 ns after the falling edge.

Hazard: at power-up a register holds either state until the first REF falling edge. INW came up at
1 in a scratch run that raised EN before any REF edge; with PFD_EN low from reset, both flags read
0 from the first REF falling edge on. The bench lets REF fall once before PFD_EN rises.

Runs: `signoff sim signoff/godwit.toml win --corner C --out build/signoff/h2.win.C`, 2026-12-21.
The bench drives UP and DN from the pfd (REF and FB through kit inverters, pfd loaded by cp),
loads SPU/SPD with ilock and INW/OUTL with the kit's DFFHQNx1 clocked by REF.

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| t_win (ps), row 35..65 | 50.23 | 56.65 | 55.30 | 44.59 |
| t_lol (ps), row 105..195 | 136.54 | 155.19 | 151.22 | 120.21 |
| t_cq, REF falling to INW / OUTL (ps) | 38.8 | 53.3 | 45.1 | 29.4 |
| INW held high, least over a REF period across its rising edge (V) | 0.696 | 0.661 | 0.662 | 0.731 |
| INW, OUTL held low, most over such periods (mV) | 5.2 | 4.7 | 4.6 | 6.0 |
| flags 100 ps after REF rising, cases 0 / +100 / -100 / +200 ps (INW, OUTL) | 1 0, 0 0, 0 0, 0 1 | same | same | same |
| kit flip-flop's capture on that REF rising edge | as above | same | same | same |
| INW, OUTL with EN = 0 | 0 0 | 0 0 | 0 0 | 0 0 |
| cell power, four REF cycles with events (uW) | 1.97 | 2.02 | 1.27 | 2.28 |

Supply: vdd at the corner (0.7 / 0.665 / 0.665 / 0.735 V). The pending row win-inw-hold is met.

# ilock: fast lock sourced nothing for its first 100 ns and more (K5)

What failed: with FL_EN = 0 ilock held VPL at VDD and its reference and amplifier tail off. When
FL_EN rose (the PFD's enable, and again at every loss of lock) VPL slewed down on Cc = 1 pF from
the amplifier's small tail, so SPD sourced almost nothing into VCTRL and VBP for the whole of the
fast-lock window (cut 35..123 ns after the PFD's enable): injection acted one way only. The
benches never saw it: they started ilock from its operating point with FL_EN already high (the
design review, section Review of the corners landing, K5).

Cause: FL_EN powered the reference (VBL, the VBFI generator) and the amplifier's tail, and parked
VPL at VDD; the source side needs VPL settled, the sink side does not.

Fix (cell): the reference and the amplifier run whenever the bias runs (they go off with it:
VBN = 0, VBP = VDD); FL_EN gates the switches only: SPU through a pass gate (no gate delay added),
SPDB = not (SPD and FL_EN) in one gate, as the inverter it replaces. With the reference left on,
the off slvt switches leaked 15.4 nA into VCTRL at ss with FL_EN = 0 (about 8 ps of static offset
against the main pump's 7.8 uA); lvt switches in every leg (replica too, so the legs still match)
leak 2.3 nA. The VBP low-pass capacitor Cf and the replica node's Cx now return to VDD, as Cc
does: VBP and VCTRL are VDD-referred (K2).

Runs: scratch decks of bias, lf and ilock (ilock as committed and as before, the same bias and
lf), VCTRL held at the settling run's locked level at N = 16 (0.2391, 0.2593, 0.2193 V at tt, ss,
ss_cold), ngspice 45, 2026-12-21. FL_EN and SPD (or SPU) raised together from the powered-up
state: at 10 ns after an operating point (tt, ss); at 1.5 us after a supply ramp with uic at
ss_cold (its operating point fails), the earliest the start-up sequence enables the PFD (64 REF
cycles and band search). Current ilock sources into VCTRL, uA (SPU: sinks, negative):

| corner | pulse | +1 ns | +10 ns | +50 ns | +90 ns | before: +1 ns | +50 ns | +90 ns | before: first 1 uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | SPD | 6.02 | 4.95 | 3.68 | 3.64 | -0.056 | -0.051 | 0.018 | 130 ns |
| tt | SPU | -6.09 | -6.82 | -7.79 | -7.91 | -6.21 | -7.96 | -8.09 | at once |
| ss | SPD | 3.91 | 3.69 | 2.65 | 2.47 | 0.031 | 0.104 | 0.439 | 111 ns |
| ss | SPU | -3.95 | -4.30 | -4.95 | -5.10 | -3.93 | -4.96 | -5.11 | at once |
| ss_cold | SPD | 4.25 | 3.82 | 2.63 | 2.58 | 0.016 | 0.016 | 0.016 | 594 ns |
| ss_cold | SPU | -4.28 | -4.78 | -5.71 | -5.92 | -4.27 | -5.75 | -5.97 | at once |

Both directions now inject from the first pulse, matched within 1.1 % at +1 ns. The drift over a
pulse held for 100 ns is VBP's: the VBP leg pushes 30..70 uA into VBP, which moves the reference
through its 20 ns low-pass (as in cp); loop pulses last a few ns.

DC, FL_EN = 0 and with each pulse held (operating points, VCTRL and VBP held at the locked level;
nA into the node with FL_EN = 0, uA with a pulse on):

| corner | cell | into VCTRL, off | into VBP, off | VCTRL leg SPD / SPU | VBP leg SPD / SPU |
|---|---|---|---|---|---|
| tt | before | -1.20 | -6.4 | 6.007 / -6.013 | 72.1 / -72.1 |
| tt | now | -0.68 | -0.5 | 5.972 / -5.978 | 71.7 / -71.7 |
| ss | before | -1.38 | 7.7 | 3.764 / -3.752 | 45.2 / -45.0 |
| ss | now | 2.27 | 35.6 | 3.747 / -3.748 | 45.0 / -45.0 |
| ss_cold | before | -0.68 | -1.2 | 4.272 / -4.276 | 51.3 / -51.3 |
| ss_cold | now | -0.66 | -0.9 | 4.250 / -4.254 | 51.0 / -51.0 |
| ff | before | -0.88 | -1.9 | 8.328 / -8.333 | 100.0 / -100.0 |
| ff | now | -0.81 | -1.1 | 8.301 / -8.305 | 99.6 / -99.6 |

The amplifier now settles with the bias at power-up (VPL within 5 mV of its level 0.09, 0.19,
0.17, 0.72 us after the supply ramp at ff, tt, ss, ss_cold; at ss_cold its NMOS pair sits near
VCTRL = 0.22 V with a starved tail, so it slews slowly, yet well before the PFD's enable) and
follows a 10 mV step of VCTRL to 90 % in 27..68 ns. Not run: the arming transient at ff.

Cost: the reference and the amplifier now draw current in lock too. The settle bench's run at rest
(whole deck, tt, N = 16, the same deck with either ilock, 2026-12-21) drew 0.948 mW against
0.895 mW with the cell before; at ss and ff (`signoff sim signoff/godwit.toml settle --corner C
--at ndiv=16`, 2026-12-21) 0.594 and 1.336 mW against 0.562 and 1.26 mW in sign-off run S4.

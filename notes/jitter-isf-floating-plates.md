# jitter: the ISF read a ring whose off band capacitors had not settled

What failed: the first ISF runs of model/noise.py (ring, bias, lf and both obuf loads started from
the op, 10 periods at 50 steps, then 32 kicks at 200 steps; cells of commit bf009e8, 2026-12-21)
disagreed with a direct check. A DC current of 2 uA into p1 (stage 1 output) moved the ring by
-1.68 MHz in a transient, where the ISF's mean predicted -8.81 MHz (tt, band 3). At ss (125 C) the
period drifted from 250.15 to 251.23 ps over the 70 periods of the kick run with VBP, VBN and VBF
steady to 10 uV, and K_V rebuilt from the ISF came out 41 % above the ring bench's.

Cause: a band capacitor that is off leaves its bottom plate floating behind an off NMOS. From the
op that plate swings about ground (p1's 0.27 V swing coupled through the capacitor: -0.119 to
+0.140 V at tt), so its switch conducts in reverse at every low peak and pumps the plate up until,
microseconds later, the low peak sits near ground. During the first hundreds of periods that
rectified current loads the node, changes the period and answers to every kick.

Fix (model/noise.py): the run is started in two steps. 12 periods from the op at 50 steps a
period; then every node's last voltage is taken, with each ring node that dips more than 20 mV
below ground lifted so that its lowest point is 0 V, and 8 more periods at 100 steps from there
give the state and the period for the kick run.

Check after the fix (transients from the same start, 30 periods at 200 steps, against the ISF's
prediction; tt band 3 at VCTRL 0.2328 V, ss band 6 at 0.2181 V):

| test | tt ISF | tt transient | ss ISF | ss transient |
|---|---|---|---|---|
| 2 uA DC into p1 (MHz) | -9.08 | -9.05 | -3.06 | -2.72 |
| 2 uA DC into OP (MHz) | -4.30 | -3.99 | -2.04 | -1.46 |
| 200 kohm from VDD to p1 (MHz) | 6.04 | 6.98 | 10.81 | 11.73 |
| period over the run (ps) | 249.79 flat | | 251.54 .. 251.54 | |

The ring bench and the loop decks also start from the op: at hot corners their frequencies are read
while these plates still drift (0.4 % over 70 periods at ss).

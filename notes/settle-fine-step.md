# settle: agree_settle and agree_overshoot missed at ff on a rest point the time step chose

What failed: rows agree_settle (50.4 %) and agree_overshoot (29.5 %) at ff, N = 16 (`signoff sim
signoff/godwit.toml settle --corner ff --at ndiv=16 --out build/signoff/i2.settle.ff.16`,
2026-12-21, cells of commit cba61d3: cp's matched drivers, ilock armed with the bias, filter on
VDD). The transistor loop rested at +0.20 ps before the 40 ps phase step and at +2.06 ps after it,
each time with VCTRL still to 10 uV over 15 cycles; the model returned to its rest, so the 2 %
band (0.8 ps) around the transistor's final value was reached 8 cycles early and the overshoot
was read against the wrong final value (14.7 % against the model's 19.1 %).

Cause: the time step, not the circuit. At ff the main pump runs CPC 10 (about 7.5 uA), so its
charge a cycle moves only 0.0075 fC a ps of phase error near zero. The pump bench's balance deck
(pfd, cp, win and ilock, VCTRL 0.2705 V, CPC 10, ff; scratch, 2026-12-21) at a 2 ps step gives a
charge that is not monotone within +-2 ps of zero (bumps of 0.005 fC, about 0.7 ps of phase, and
three zero crossings between +0.4 and +1.9 ps); at a 0.5 ps step it is straight (zero at 1.57 ps).
The settling run at 2.5 ps a step can therefore rest anywhere in such a band.

| error (ps) | charge at 2 ps a step (fC) | at 0.5 ps a step (fC) |
|---|---|---|
| -0.55 | 0.0166 | 0.0163 |
| +0.45 | 0.0114 | 0.0084 |
| +0.95 | 0.0006 | 0.0047 |
| +1.44 | 0.0059 | 0.0009 |
| +1.94 | -0.0030 | -0.0027 |

Fix: the settling run with the phase step (N = 16) runs at 1.25 ps a step; N = 8, whose rows
are judged at 50 ps, stays at 2.5 ps. Cost: about twice the settling run's CPU at N = 16.

# ring and bias: the proportional path is weak and turns over for large DN kicks

What failed: the whole transistor loop at tt, N = 16 (scratch run of bench/loop.py, 2026-12-20)
acquired with a ringing phase error that decayed by only about 0.6 each half period (about 30 MHz)
and ended in a limit cycle of about +-46 ps around the edge of the 50 ps window, while the sizing
(bench/size_loop.py) aims at zeta = 0.75.
Cause, measured (scratch deck: bias, ring in band 4, lf, two obuf; VCTRL on C1 at 0.2566 V, a
current pulse into VBP for 3 ns, tt, 2026-12-20): with VBN left where the replica set it, the ring
moves by -3.4 GHz/V for +23 mV on VBP and by -5.5 GHz/V for -22 mV, against K_V = 18..20 GHz/V
along VCTRL (where VBN follows). A +134 mV kick (50 uA) makes the ring faster (4.06 to 4.35 GHz):
at a fixed tail current the symmetric load loses its upper level when VBP rises far, the swing
shrinks and the stage speeds up. The bias amplifier that sets VBN is too slow to follow a kick, so
the resistor pump acts through VBP alone: the zero is about four times weaker than designed, and
a large DN kick pushes the wrong way.
Fix (open, listed in signoff/pending): size the resistor pump from the measured VBP-only gain
(about 4x y) while keeping kicks inside the monotonic region (larger C2 or a faster replica loop
that moves VBN with VBP, as the self-biased scheme assumes), then re-run the loop.

# obuf: first stage without gain at VBP = 0.48 V

What failed: first cut of spice/obuf.sp, tt (scratch decks, run 2026-12-20): two 5-device
differential pairs (nmos_slvt input, tail nmos_lvt with its gate at VDD, pmos_lvt mirror,
2 fins each). With the slow-band swing (0.48..0.70 V) the mirror outputs moved only 0.18..0.52 V,
the duty was 34 % at 1.2 GHz and 9 % at 7.5 GHz, and at 1.2 GHz the output stopped.

Cause: the slvt input devices were about three times stronger than the mirror PMOS, so the
mirror node sat at 0.15 V and every device ran in triode; the tail at a 0.15 V source node
took away the rest of the headroom.

Fix: no tail (the inputs never go below VBP, so the pair is a current comparator that switches
at INP = INN for any common mode), input nmos_rvt 1 fin against a pmos_lvt 3-fin mirror, so
x1, x2 swing rail to rail; a cross-coupled pair at half strength after the first inverters
balances the duty; tapered 3 -> 12/10 fin driver for 20 fF. Duty 50.2 % at 4 GHz into 20 fF, tt.

# loop: no DC operating point for the whole transistor loop

What failed: the first whole-loop deck (`bench/loop.py`, tt, N = 16, 2026-12-20) stopped before
time zero: "gmin stepping failed ... source stepping failed ... The operating point could not be
simulated". Swapping one cell at a time for its behavioural stand-in (bench/behav) showed that
the divider alone brings it (its TSPC stages are dynamic: with every clock static, nodes rest on
off devices only); `rshunt` and `gmin` did not help.
Cause: dynamic logic has no DC operating point to find; the PFD's and window's flip-flop nodes
are nearly floating at -40 C too (notes/pfd-ff-operating-point.md).
Fix (bench): the loop deck starts from a power-up state (`uic`): every node at 0 V but VCTRL and
VBP (at the tt V_PRE) and the ring's two outputs (unbalanced, so the ring starts), with VDD
ramping up in 1 ns and PRESET held for 10 REF cycles. This is also the start a chip sees.

# pfd: DC operating point fails at ff, -40 C, in a deck with cp, win and ilock

What failed: `tran` with a DC operating point, pfd + cp + win + ilock at ff (-40 C), REF = FB = 0
and EN = 0 at t = 0: gmin and source stepping fail, "initial timepoint: trouble with node
xp.xr.ap" (2026-12-20, ngspice 45). The pfd alone at ff converges; so does every corner with `uic`.
Cause: ap is the node between the two series PMOS of a flip-flop's first stage; with RST = 1 its
only path up is the leakage of the off PMOS, about 1e-14 A at -40 C, so the node is nearly
floating and the Newton iteration has no good start.
Fix used: benches start the transient with `uic` (the cells settle in well under 1 ns, before
EN rises). Open: a whole-loop deck at ff needs `uic` too, or a `.nodeset` on the flip-flop nodes.
The same holds for win alone at ff (its floating flag nodes): bench/win.sp uses `uic`.

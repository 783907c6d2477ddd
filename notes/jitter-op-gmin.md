# jitter: the bias's first Newton step met a singular matrix

What failed: model/noise.py's deck of bias, lf, ring (outputs held), cp and ilock at the locked
point stopped at tt (cells of commit bf009e8, 2026-12-21): "Warning: singular matrix: check nodes
n.xb.nh4#t and xb.oh", then "Dynamic gmin stepping completed", once for every analysis of the deck.
The op converged, but bench/ngrun.py counts the warning as a failure, as it should for a run that
is not checked further. The ring deck at ss, VCTRL 0.208 V, gave the same warning at vdd#branch.
Cause: from the rough starting guess (the bias's loop nodes and its clamp comparators), the slow-end
clamp's mirror output xb.oh sits at VDD with no current in its PMOS, and the first Newton matrix is
singular there.
Fix (model/noise.py, _full_nodeset): every deck that needs an op is run once with `op` and
`print all` alone (its log not judged), and its node voltages become a .nodeset of every node for
the run that counts. No warning since, at the four corners.

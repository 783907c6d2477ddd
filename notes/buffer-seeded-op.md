# buffer bench: a seeded deck's operating point failed at the balanced ring

What failed: first cut of bench/buffer.py, tt, seed 4 on the 1-fin obuf (scratch run with
SIGNOFF_HEADER and SIGNOFF_NETLIST set by hand, 2026-12-21): "Transient op failed, timestep too
small ... trouble with node xb.x" after gmin and source stepping, also with every node's
nodeset from the ideal deck's operating point, with the bias's nodes from the same seed's bias
alone (which converged), without noopiter, and with more gmin and source steps.

Cause: the ring's operating point is its balanced, metastable point; with the seed's offsets
Newton did not find it (the bias alone, same draws, converged at once).

Fix: 100 uA drawn out of OP until 10 ps holds the ring off balance for the operating point,
then the ring starts from there; every seeded deck takes nodesets from the ideal deck's
operating point (same source). Seeds 4 and 5 then ran (duty 48.7 and 50.8 %, 1-fin obuf, tt).

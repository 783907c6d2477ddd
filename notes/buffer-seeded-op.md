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

Later (signoff sim signoff/godwit.toml buffer --corner ff, 2026-12-21): seed 3 lost its
operating point from the ideal deck's nodesets at a retuned VCTRL, and seed 17 from those and
from the bias's rough nodesets as well; it ran from the balanced ring with a kick, and with
300 uA holding the ring. The bench now tries four starts in turn (the ideal deck's nodesets,
the rough ones, the balanced ring, 300 uA), counts them (op_retries: 16 at ff, 1 at ss_cold,
0 at tt and ss) and fails after the fourth.

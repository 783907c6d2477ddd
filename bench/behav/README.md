# Behavioural stand-ins

Stand-ins of the nine cells, with the same subcircuit names and ports as `spice/`, written with
ngspice B-sources and XSPICE digital models. They closed the loop before the transistor cells
existed and let one block at a time be swapped in (`bench/loop.py --behav pfd,cp,...`). They are
never part of the product and never used by a signed-off run: the `loop` bench of
`signoff/godwit.toml` uses the transistor cells only.

Their figures (ring gain, pump currents, bias impedance) are parameters at the top of each file,
set from the transistor benches' tt figures named there.

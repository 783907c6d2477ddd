# bias: the ring stopped with VCTRL beyond the usable range (review finding F3)

What failed: ring + bias with VCTRL forced (scratch decks on bench/ring.py's helpers, 2026-12-20).
Slow end, band 0: the ring slowed to 0.155 GHz at VCTRL 0.52 V (tt), then sped up again (0.188 GHz
at 0.53 V) and stopped from 0.54 V (ss and ff alike: ff 0.147 GHz at 0.525 V, 0.241 GHz at 0.535 V,
stopped at 0.545 V). The div bench's step 1 failed at tt ("ring does not oscillate", VCTRL = VDD).
Fast end, band 7 at ff: the ring stopped at its symmetric point for VCTRL <= 0.145 V (15.4 GHz at
0.15 V).
Cause: beyond about VDD - 0.2 V the replica drives VBN toward 0 while the VBP clamp already holds VBP
near 0.51 V, so the tail current falls below what the loads carry and the swing collapses. At the
fast end (ff, cold) the replica lifts VBN to 0.55..0.6 V; tail and input pair leave saturation and
the stage gain falls below sqrt(2).
Fix: two VCTRL clamps in bias, each a comparator (l = 42n pair, mirror, inverter) and a clamp device:
slow end against RH = 0.714 VDD (a divider, rscale cancels), sinking up to >= 100 uA through an
nmos_lvt nfin=8; fast end against RL = 0.575 x an nmos_lvt diode voltage (0.144/0.128/0.155 V at
tt/ss/ff: the cold corner needs the highest floor), sourcing through a pmos_lvt nfin=12. With 100 uA
pushed in, VCTRL stays at 0.506/0.495/0.529 V (slow) and 0.143/0.117/0.154 V (fast), where the ring
runs. Leakage at the usable range's ends: <= 2 nA at tt/ff, 16..50 nA at ss (125 C).
Left: at ff the fast clamp's floor (0.155 V) is above 0.15 V, the usable range's nominal end, so at
VCTRL = 0.15 V it sources current there (the ring has no margin below 0.15 V at ff; at ff every
target up to 4 GHz sits above VCTRL = 0.27 V, band 0 included).
Later (2026-12-21): RH is now a load-type diode's Vsg under VDD, not 0.714 VDD, since at ss_cold
that level left band 0 at 0.07 GHz (notes: "bias: the slow VCTRL clamp sat where band 0 ran 0.07 GHz
at ss_cold").

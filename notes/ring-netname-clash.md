# ring: stage output net clashed with a band-code port

What failed: the first ring netlist latched instead of oscillating (OP - ON held at +0.22 V) and the
band-code sources B1/B2 sourced ~50 uA (ngspice 45, tt, 2026-12-20, scratch deck ring + bias, band 7).
Cause: the stage-1 outputs were named a1/b1 inside `ring`; SPICE names are case-insensitive, so the
local net b1 was the port B1: a ring node was tied to the band code.
Fix: ring-internal nets renamed p1/n1 .. p3/n3 (no local net may match a port name).

# bias: RL's filter capacitor clashed with its wiring capacitor

What failed: a scratch deck with the bias cell stopped at parsing ("c.xb.crl ... device already
exists, bail out"; ngspice 45, tt, 2026-12-21).
Cause: the new capacitor was named Crl beside the wiring capacitor CRL; SPICE names are
case-insensitive.
Fix: named Crf.

# win: window flag set by PMOS devices drifted high at ss

What failed: INW read 0 at zero phase error at ss (0.665 V, 125 C). The flag "error beyond t_win"
was a node cleared low by one NMOS and set high by two parallel PMOS (gates SPUb, SPDb); it floats
low for most of a REF cycle, and the off PMOS (4 fins, lvt, several nA a fin at 125 C) lifted it
to 0.32 V by the sampling edge, past the sampling gate's threshold.
Cause: a dynamic node must leak towards its cleared state; this one leaked towards "set".
Fix: every flag is precharged high by one PMOS on the clear pulse and discharged by NMOS
(SPU or SPD for the window flag): leakage now drifts a flag only towards "cleared", and a set flag
rises about 20 mV/ns at ss, 125 C. INW is right at every corner (bench/win.sp).

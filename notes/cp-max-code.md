# cp: main pump 23% mismatched at CPC = 63 near the top of the range

What failed: bench/cp_match.sp with CPC = 63 at tt (VBN = 0.45 V stand-in, I_CP1 = 44 uA) read
eps1 = -23% at VCTRL = 0.48 V and -3% at 0.37 V; CPC = 16 was within 0.4%.
Cause: the PMOS source (nfin = 8, l = 42n) and its nfin = 2 switches could not carry 44 uA within
VDD - VCTRL = 0.22 V; the replica amplifier ran its output to the rail.
Fix: PMOS source nfin = 24, steering switches nfin = 4 (slvt): eps1 within 1.5% at CPC = 63 and
0.8% at CPC = 1 at tt, 1.7% at ss and 1.1% at ff (2026-12-20).

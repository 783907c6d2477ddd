# win: transmission-gate XOR loaded UP more than DN (PFD skew)

What failed: pfd + cp + win at tt read UP - DN = -3.7 ps at zero phase error.
Cause: the XOR X = DN ? not UP : UP passes UP through a transmission gate into the delay line
and the flag stacks, so UP carried that load and DN only gates; UP rose later. A static phase
offset of 3.7 ps spends half the PFD path budget (8 ps).
Fix: a static AOI22 XNOR (UP and DN each drive one NMOS and one PMOS gate) that also drives the
first R of the delay line, and equal drivers in cp for the four switch signals: UP - DN = -0.4 ps
at tt, -0.3 ps at ss, -1.1 ps at ff (pfd + cp + win + ilock, 2026-12-20).

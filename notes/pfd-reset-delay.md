# pfd: reset delay too long with a two-NAND reset path

What failed: the first cut built RST = NAND(NAND(UP, DN), EN) with l = 42n pull-downs; t_rst read
46 ps at tt (UP/DN width at zero phase error, 1 fF loads), 52 ps at ss.
Cause: five gate delays in the loop (B -> Q -> X -> RST -> A -> B) plus the slow NAND.
Fix: one gate from the B nodes, RST = not((UPB + DNB).EN) (6 devices), with the series PMOS at
l = 42n to set the delay: t_rst 28 / 37 / 21 ps at tt / ss / ff (PFD alone, 1 fF loads), 25 / 33 /
20 ps driving cp, win and wiring. Scratch runs, ngspice 45, 2026-12-20.

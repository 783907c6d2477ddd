# cp: resistor-pump switches dropped 0.12 to 0.25 V

What failed: with nfin = 4 (then 8) lvt switches, the resistor pump's sink node sat 0.12 V below
VBP at 0.3 V and 0.25 V below it at 0.48 V (115 uA), and the amplifier driving its PMOS source
ran out of range (VPB2 = 0.26 V, 4 .. 14 mV error at the dummy node).
Cause: 2I_D = 115 uA through switches with only VDD - V(node) of gate drive.
Fix: slvt switches, nfin = 12, driven by four local inverters (so the PFD outputs see small gates,
equal for UP, UPB, DN, DNB), and the PMOS source widened to nfin = 64 (VPB2 0.35 .. 0.39 V).

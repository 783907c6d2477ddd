# bias: power-down leakage after the RH divider left

What failed (scratch .op with EN = 0, 2026-12-21): without the RH divider FT floated and the bias
drew 1.0 uA at ff, VCTRL 0.3 V (0.5 uA before); a 1-fin PMOS switch holding FT at VDD drew 6..13 uA
at ss; returning RH's diode to FT instead let the I_RH copies (Nwho, Nwlo) mirror the leakage of FT
into ZH and ZL, 6 uA at ss.

Cause: the divider had held FT near VDD through 2.4 Mohm. Pulled up hard, FT feeds the fast-end
comparator's NMOS (Nl4, gate afloat) into OL, which Nlo holds low.

Fix: FT drawn up through a switch and 2 Mohm x rscale while EN = 0 (RH on its own foot). Supply
current with EN = 0: 0.06..2.1 uA over VCTRL 0..VDD at the four corners, below the first cut's or
within 13 nA of it.

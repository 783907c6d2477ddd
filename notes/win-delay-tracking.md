# win: gate-delay cells spread too far over corners

What failed (scratch, 2026-12-20): candidate 50 ps cells from gate delays alone (stacked or
starved l = 42n inverters, lvt/slvt/rvt) gave ss/ff delay ratios 1.75 to 2.35, beyond the
65/35 = 1.86 the +-30% window allows (ss: 0.665 V, 125 C, slow devices; ff: 0.735 V, -40 C).
Cause: delay ~ C V / I, and I moves with process, voltage and temperature all in the same sense
at these corners.
Fix: an RC cell, inverter -> R (ideal, x rscale) -> gate of the next inverter (nfin = 3). The load
is gate capacitance, which does not scale with cscale, and R moves only +-20%: measured cell delay
50.5 / 57.2 / 44.7 ps and three cells 137 / 156 / 120 ps at tt / ss / ff (bench/win.sp).

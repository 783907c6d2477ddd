# ring bench: transients stopped with "timestep too small"

What failed: with the two obuf loads on the ring (as in pll.sp), ring-bench transients at steps of
period/60 (5 ps and more) stopped with "timestep too small" (ngspice 45, trouble at the bias node
xb.x, at the 5 ps start-up kick or near the slow end of VCTRL), tt/ss/ff, 2026-12-20. Some runs
reported it on their very last step, with the whole transient done.
Cause: stiff obuf edges against long steps (BSIM-CMG through OSDI); the last-step report is an
ngspice artefact at the stop time.
Fix: bench/ring.py runs such a point once more at 2 ps (same as a 2 ps run from the start: checked
at ff, band 0, VCTRL 0.50 V), and a report at or after 99.9 % of the stop time counts as a complete
run. A run that stops earlier at 2 ps is a failure.

# ring bench: transients stopped with "timestep too small"

What failed: with the two obuf loads on the ring (as in pll.sp), ring-bench transients at steps of
period/60 (5 ps and more) stopped with "timestep too small" (ngspice 45, trouble at the bias node
xb.x, at the 5 ps start-up kick or near the slow end of VCTRL), tt/ss/ff, 2026-12-20. Some runs
reported it on their very last step, with the whole transient done.
Cause: stiff obuf edges against long steps (BSIM-CMG through OSDI: after a failed Newton step the
restart point never converges); the last-step report is an ngspice artefact at the stop time.
Fix (bench/ring.py, 2026-12-21): the longest step follows the devices' speed, set from band 7's
preset frequency (4 ps at tt, 5 ps at ss_cold, 2.5 ps at ff, as far as each was seen to hold), with
at least 50 steps a period; a run that stops early is rerun at half the step, at most twice, and a
report at or after 99.9 % of the stop time counts as a complete run. A run that still stops early
fails the bench.
Cost: the slow end needs many short steps (one period of 12.5 ns at ss_cold's slow end), so the
bench took about 6 CPU-minutes at tt and ss and 10 to 12 at ss_cold and ff. A linear stand-in for
the obuf input load would allow 20 ps steps, but the ring would then no longer be loaded as in the
loop; not done. The stepped runs of notes/ring-bench-stepped.md cut the number of periods instead.

# ring bench: transients stopped with "timestep too small"

What failed: with the two obuf loads on the ring (as in pll.sp), ring-bench transients at steps of
period/60 (5 ps and more) stopped with "timestep too small" (ngspice 45, trouble at the bias node
xb.x, at the 5 ps start-up kick or near the slow end of VCTRL), tt/ss/ff, 2026-12-20. Some runs
reported it on their very last step, with the whole transient done.
Cause: stiff obuf edges against long steps (BSIM-CMG through OSDI: after a failed Newton step the
restart point never converges); the last-step report is an ngspice artefact at the stop time.
Fix (bench/ring.py, 2026-12-21): the longest step follows the devices' speed, set from band 7's
preset frequency (4 ps at tt, 5 ps at ss_cold, 2.5 ps at ff, as far as each was seen to hold), with
at least 50 steps a period; a report at or after 99.9 % of the stop time counts as a complete run.
Until 2026-12-22 a run that stopped early was rerun at half the step, at most twice, without the
stop reaching the sign-off (the design review, section Review of the logic and margins landing,
L9). With the rerun gone, t_hi at tt (band 7 at the slow clamp, 4.1 ps a step) stopped at 2.35 ns,
"cause unrecorded" (`signoff sim signoff/godwit.toml ring --corner tt`, 2026-12-22); ss ran through
at 5 ps with S10's Newton iteration count. The longest step is now 2.7 ps at band 7's 6.2 GHz
preset, within 1.5..3.2 ps (2.77 ps at tt, 1.84 at ff, 3.2 at ss and ss_cold), the rule the
model's ring decks take in the attempt not landed yet, and a run that stops fails the bench (runs in the note on the reruns of
stopped transients).

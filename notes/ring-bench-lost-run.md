# ring bench: a run lost at ff (design review finding R8)

What failed: the sign-off run of 2026-12-20 lost one ring-bench run at ff (band 5 at the slow end of
the usable VCTRL range, "no waveform"), so every ff range row was void.
Cause: the transient's operating point came out NaN, so ngspice wrote no waveform; the bias loop and
the ring have several operating points that the solver may reach from a poor start.
Fix (bench/ring.py, 2026-12-21): every ring deck starts from a full nodeset (the band's ring
operating point at V_PRE and the bias's own .op at the run's VCTRL), which also cut the op from
400..900 Newton iterations to about 5. The same deck now converges at ff, and the same failure seen
in the drift bench (ss models, -40 C, 0.735 V, band 4, slow end) is gone. A lost run (no waveform,
failed op, ring not running at a tuning point) still fails the bench with exit 1.

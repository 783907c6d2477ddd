# logic: start-up halts at ff, 125 °C, 0.735 V, N = 8 (band 0 refused for its preset's gap)

What failed: the logic bench's case startup_crossing at the plant ff_hot_hv (the model bench at ff
with `--at temp=125`, 0.735 V, on 89a7890's cells, 2026-12-23), N = 8. Band search walked down to
band 0, which counts 82 against 64; 18 counts is beyond CAL_TOL (12), so CALFAIL was raised on
each of the four searches and the sequencer halted: STATUS 0x24, PRESET held, PFD_EN never
raised, no clock (logic bench run logic-x1, 2026-12-23). N = 9..16 locked.

| band at V_PRE (0.247 V) | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| f (GHz), ff, 125 °C, 0.735 V | 2.572 | 3.207 | 3.983 | 4.921 |
| count at N = 8 (64 f/(N f_REF)) | 82 | 102 | 127 | 157 |

Cause: band search judged the kept band by the gap between the target and its preset frequency,
also for an end band. Band 0 has no slower band and its V_CTRL range reaches well past its preset
toward the slow end, so a preset 28 % fast is no failure. At ff the ring runs faster hot while
V_PRE falls by only about 14 mV from -40 to 125 °C, so band 0's preset rises by about 18 % and
crosses the tolerance at N = 8. The corners pair ff with -40 °C, the crossings ran ff hot only at
0.665 V, and the model's band search had no CALFAIL rule, so no bench saw it (the design review,
finding L1, the same rule at another wire load).

Fix: an end band is judged by reach. Band search sets `reach` instead of `cal_fail` for band 0
counting fast or band 7 counting slow beyond CAL_TOL; the sequencer keeps the band and runs the
loop in it. If LOCK has not come at the acquisition time-out (512 REF cycles), it counts the band
with the PFD still on (state REACH): a count still beyond CAL_TOL is CALFAIL, a try (four, then
halt); one within it is TIMEOUT (rerun). Inner bands keep CAL_TOL at band search, and band choice
and CPC are unchanged. `model/band_search.py` gives the same verdict (`verdict`); the model bench
counts an N whose band fails calibration among those that do not lock (row all_n).

Checked by: logic bench run logic-x2 (2026-12-23): ff_hot_hv N = 8 keeps band 0 (reach) at CPC 10,
releases PRESET 452 and locks 537 REF cycles after CTRL.EN; no_band_reaches (the ss plant at half
speed, band 7 counting 35) raises CALFAIL after four reach counts and halts with no TIMEOUT. The
settle bench's settling run at this setting is in `doc/design_review.rst` (row of this fault).

# logic: band search breaks a near tie the other way from its model

What failed: row startup_crossings, 5 of 99 cases in the logic bench (run logic-x4 and the sign-off
run S13, 2026-12-23). Each case locks with no LOL, CALFAIL or TIMEOUT, but the RTL keeps another
band and CPC than model/band_search.search.

| plant, N | bands | 64 f_pre/(N f_REF) | RTL's counts | model's counts | RTL keeps | model keeps |
|---|---|---|---|---|---|---|
| tt_hot_lv, 12 | 3, 4 | 56.81, 70.78 | 57, 71 | 56, 70 | 3 | 4 |
| tt_hot_lv, 15 | 4, 5 | 56.63, 70.63 | 57, 71 | 56, 70 | 4 | 5 |
| ss_cold_hv, 16 | 6, 7 | 55.99, 72.83 | 56, 73 | 55, 72 | 6 | 7 |
| ss_hot_hv, 15 | 5, 6 | 56.90, 71.47 | 57, 71 | 56, 71 | 5 | 6 |
| ss_cold_w2, 11 | 6, 7 | 56.73, 70.93 | 57, 71 | 56, 70 | 6 | 7 |

Cause: the RTL counts the FB edges inside the 64-cycle window, which is the floor or the ceiling
of the real count by the FB phase at the window's start. The model takes the floor. Where the two
bands' gaps from 64 lie within one count of each other, that one count decides the band, and the
RTL's tie rule (a tie keeps the slower band) does the rest. The corner plants tt, ss and ff made
again on 89a7890's cells (scratch, 2026-12-23) show the same at tt N = 9 and 14 and ff N = 15. The
committed corner plants are still 01a0579's, so that the row logic keeps judging what it judged.

Fix: open. The settle, pfdcp, buffer and model benches take the model's band. A model count that
follows the RTL's, or a band search that decides a near tie the same way at every phase, would
change band choices at the corners, which the issue on band search at ff, 125 °C, 0.735 V did not
allow. Pending: startup_crossings.

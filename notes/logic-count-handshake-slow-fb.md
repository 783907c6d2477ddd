# logic: a slow FB times out the count handshake

What failed: the FB-domain edge counter answers the REF domain through a two-flop synchroniser on
each side, so its handshake takes about two FB periods and two REF cycles; with the architecture's
8-REF-cycle time-out (F6) a count under about 25 (FB below about 100 MHz) times out. An oscillation
check in the reset band 0 would time out at tt, N = 16 (1.27 GHz at V_PRE divided by 16: 79 MHz),
so the first RTL (commit 32c316f) checks in band 7; but it still aborted band search on any
time-out as no-oscillation, so a plant whose bands all run three times too slow would retry for
ever instead of failing calibration.
Cause: a handshake time-out stood for both a dead ring and a slow one.
Fix: in band search a count that times out reads 0 (too slow: the bit is kept) and NOOSC is
flagged, and the calibration check then judges the kept band (commit f8e585a). Logic bench cases
no_band_reaches, fb_still, fb_single_edge, fb_stops.

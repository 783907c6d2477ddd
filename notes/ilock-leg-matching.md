# ilock: VBP leg 6-7% off at the range ends

What failed: the VBP leg (12x the VCTRL leg) read up/down errors of +6.9% at 0.15 V and -5.7% at
0.48 V at tt, while the replica-matched VCTRL leg was within 0.4%.
Cause: its switches had 6x the fins of the replica's for 12x the current, so its sink and source
saw different drops from the replica's.
Fix: switches scaled with the current in every leg (replica and VCTRL leg nfin = 1, VBP leg
nfin = 12): both legs within 0.5% at tt, 2.3% at ss, 0.4% at ff (scratch runs, 2026-12-20).

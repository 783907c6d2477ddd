# pump bench: the dummy node started 0.36 V off

What failed: the first balance deck read the main pump's charge a cycle as +1.2..+2.5 fC over
-25..+15 ps of error, with no zero, and 60 uA peaks from a 6.6 uA pump (tt, 2026-12-21).
Cause: the transient's operating point had a PFD flip-flop set, so one pump current was held
on and VR1 sat at 0.60 V against VCTRL 0.24 V; the replica loop then took far longer than the
run to pull it back, and every pulse dumped the sink node's charge into VCTRL.
Fix: PFD_EN low at the operating point (UP = DN = 0, dummy nodes balanced) and raised before the
first REF edge; FL_EN low, as at rest after lock; each cycle's charge less the current read just
before its REF edge.

Second review of the plan: cases that held
==========================================

A second review of the plan, by reading the specification and the architecture, raised five
cases. Each was checked with the shortest simulation that shows it, where the part exists; this
page keeps the cases that held, in the project's own words, with what guards each now. The
project's review table of the first review's findings F1..F9 is ``doc/review.md``.

.. contents::
   :local:

Case 1: one mismatch draw per netlist line
------------------------------------------

*Held.* A threshold offset written on a device line inside a subcircuit is shared by every
instance of that subcircuit, so two instances of one flip-flop, or the four ring stages, shift
alike and their difference, which is what static phase error and duty cycle depend on, never
varies with the seed.

Shown by a four-line deck (ngspice 45, tt, 2026-12-20): two instances of a one-device
subcircuit whose line carries ``delvtrand=0.015`` draw 6.9726 uA each, to the last digit,
against 5.8045 uA for the same device without the offset.

Rule for the mismatch benches (pfdcp and buffer, not built yet; listed in ``signoff/pending``):
the seeded netlist writer flattens the netlist first and draws one independent offset for each
device instance, with sigma = 15 mV / sqrt(nfin * nf * m) read from that instance (finding F9);
its unit test checks that two instances of one subcircuit get different offsets.

Case 4: an acquisition that cannot lock is never retried
--------------------------------------------------------

*Held for the plan as written.* With auto re-lock on, a loss of lock restarts acquisition "from
the preset", which need not repeat the band search; the acquiring state counts in-window cycles
only and has no time-out, so a target that drifted out of the held band is never locked again.

Rule for the logic (not built yet; listed in ``signoff/pending``): auto re-lock reruns the whole
start-up sequence, band search included; the acquiring state has a time-out (a count of REF
cycles, from KCUT and the lock count with margin) that sets a status flag and reruns the
start-up sequence; the logic bench plants a band that cannot reach the target and checks the
retry.

Case 2: the buffer feeding the divider at the ring's pull-in frequencies
------------------------------------------------------------------------

*Did not hold at the high end, at any corner; the low end is open.* The ``div`` bench drives
the divider through an output-buffer instance with a differential input of the ring's real swing
and common mode (VBP..VDD) at 1.1 times the ring's highest reachable frequency and at its lowest
divided by 1.1, every N from 8 to 16. In scratch runs of that bench (2026-12-20) neither the
buffer nor the divider dropped an edge at tt at 6.6 GHz and 1.36 GHz, and N = 8, 9, 15 and 16 still
divided at 10.5 GHz. Since then the ring's reach is bounded by clamps on VCTRL in ``spice/bias.sp``
(second review case 5, finding F3) and the bench takes its extremes with VCTRL driven by a current,
as a pump drives it, so that the clamps set them. In the sign-off run of 2026-12-20 (``make test``
on a clean clone, commit b5f4bd3) every N from 8 to 16 divided through the buffer at 1.1 times the
ring's highest reachable frequency at every corner: 9.95 GHz at tt, 6.42 GHz at ss and 15.5 GHz at
ff. The runs at the low end (the lowest reachable frequency divided by 1.1, 0.13 to 0.32 GHz) stop
on "timestep too small", so the ``divider`` row stays open (``signoff/pending``).

Case 3: a band chosen at one temperature may run out of range at the other
--------------------------------------------------------------------------

*Checked; the drift itself is covered at tt and ff, but the bench found the ring stopping at the cold slow end.* ``bench/drift.py`` (the ``drift`` bench, row
``band_drift`` of the project's configuration) chooses the band nearest each target N x 250 MHz at
-40 C and 1.05 x 0.7 V as band search would, holds it at 125 C and 0.95 x 0.7 V, and finds whether
the target is still inside the band's usable VCTRL range there (and the other way round). Temperature
and supply are tracked by V_PRE (the presets at the two extremes agree within 1 % in every band);
the bands span about 11:1 each. In the sign-off run of 2026-12-20 (commit b5f4bd3) the least margin
from cold to hot is 17.7 % at tt and ff passes with 39.5 %; from hot to cold the bench finds that at
-40 C and 0.735 V (tt and ss models) the ring does not oscillate at the slow end of the usable VCTRL
range, a fault of its own, so the row is open (``signoff/pending``).

Case 5: a long DN pulse with injection on drives VBP far enough to stop the ring
-------------------------------------------------------------------------------

*Held.* Above about VDD - 0.2 V the ring first slows and then speeds up again as its swing
collapses onto the diode loads, and with VCTRL driven towards VDD the replica drives VBN to zero and
the ring stops (notes ``ring-vbp-collapse.md`` and ``bias-vctrl-clamp.md``). Fixes in ``spice/bias.sp``:
a clamp on VBP (near VDD - 0.15 V with 1 mA pushed in) and two clamps on VCTRL (slow end at
0.714 VDD, fast end at a fraction of an NMOS diode voltage), inactive over the usable range. The
ring bench pushes 1 mA into VBP for 4 ns with lf's C1 and C2 in place, in band 0, and measures the
ring cycle by cycle (``kick_fmin_ghz``, row ``kick_runs`` of the project's configuration: at least
0.1 GHz, the ring never stops). The loop bench enables the PFD 60 ps after a REF edge, the start
that gives the longest first pulse. Left open: while such a kick lasts the ring runs faster, not
slower (the proportional path turns over; ``signoff/pending``, ``ring-proportional-gain``).

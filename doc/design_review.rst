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

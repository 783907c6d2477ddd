# model: the edge decks' operating point failed at tt with the new pump drivers and ilock gating

What failed: the model's PFD edge deck (model/measure_blocks.py, pfd driving cp, win and ilock,
REF and FB through kit inverters, VCTRL, VBP and VBN held) stopped in its operating point at tt
("Transient op failed, timestep too small ... trouble with node ref1"), so the model, settle and
loop benches all exited 1 there (`signoff sim signoff/godwit.toml model --corner tt --out
build/signoff/i2.model.tt`, and settle and loop at tt, 2026-12-21, cells of commit cba61d3). The
same deck had converged with cp's matched drivers and the old ilock, and at ss with both.

Seen (scratch copies of that deck, 2026-12-21):

| change | operating point |
|---|---|
| as written (source stepping only) | failed |
| gmin stepping allowed | dynamic gmin, true gmin and source stepping all failed |
| without noopiter, or more source steps | failed |
| any one of cp, win, ilock left out | converged |
| uic start | ran (but every node from 0 V) |
| nodesets on UP, UPB, DN, DNB, SPU, SPD and the REF and FB inverters at their idle levels | converged |

Cause: numerical. With the PFD idle every logic net has one level, but Newton from the default
start wanders between the cross-coupled latches of cp's drivers (K1), ilock's new gating (K5) and
win's flag registers, and no stepping method leads it out.

Fix: the edge deck sets those nets' idle levels as nodesets (the last row). The operating point is
the same idle state; nothing is held.

Later (2026-12-22): the nodesets did not pin the PFD, whose operating point came out half set and
failed again at ff and at ff with passives 1.2 by one stepping method or another; the PFD is now
held in reset for the operating point (the note on the model's PFD deck at fast transistors with
large passives).

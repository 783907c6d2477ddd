# model bench: the PFD deck's operating point fails at fast transistors with large passives

What failed: `signoff sim signoff/godwit.toml model --corner ff --at rscale=1.2 --at cscale=1.2
--out build/crossings/model.ff_large_rc` (make crossings, commit ddd506a, 2026-12-22) stopped in
its PFD measurement (meas/pfd.sp: pfd, cp, win, ilock with VCTRL 0.257 V, VBP 0.2563 V, VBN
0.3986 V held): "Transient op failed, timestep too small ... initial timepoint: trouble with node
ref1" after "source stepping failed", so none of the model's twelve rows has a figure there.

Scratch reruns of that deck (build/pfdx, 2026-12-22):

| deck | operating point | run |
|---|---|---|
| as written (noopiter gminsteps=0: source stepping only) | failed | none |
| as written, passives 0.8 in the header | failed | none |
| VBN 0.390 V | failed | none |
| VBN 0.395, 0.402, 0.410 V | source stepping completed | to its end |
| gmin stepping allowed (noopiter, as the bias decks) | gmin stepping failed, then source stepping completed | to its end; UP and DN 20..24 ps at the second edge |

Cause: the edge decks' source stepping alone (the measurement's OP_SRC, chosen because gmin
stepping took up to 4000 iterations at ss) misses the operating point for a narrow band of the
held VBN; the passives themselves play no part, and the PFD works once the point is found. The
block does not stop.

Fix: an edge deck whose operating point fails by source stepping runs once more with gmin
stepping allowed (model/measure_blocks.py, _edge_run), and the bench says so in a note. Rerun
(`signoff sim signoff/godwit.toml model --corner ff --at rscale=1.2 --at cscale=1.2`, 2026-12-22,
after doc/crossings.md was written): the pfd and win decks took the second start, every row met
(fN 13.13 / 13.32 MHz, zeta 0.807 / 0.800 at N = 8 / 16, jitter 3.05 ps, supply step 18.4 ps);
the model bench at tt gave the same figures as S8 (no deck there needed the second start).

Later (2026-12-22, the design review's L9): one start that holds everywhere instead of a second
run. The operating point of these decks had the PFD half set (UP at 0.61 V of 0.70 at tt, 0.64 of
0.735 at ff): with REF and FB low and EN high its flip-flops have no defined state, and which
stepping method found the point depended on the corner. The edge decks now hold the PFD's EN low
for the operating point and release it at 0.2 ns with REF low (win and ilock enabled throughout);
the point is then the reset state (UP under 0.1 mV) and every method finds it. Operating points of
the pfd deck alone (scratch decks of build/opx, ngspice 45, 2026-12-22; VBP and VBN at each corner's
bias point, ff with passives 1.2 taking ff's):

| start | tt | ss | ss_cold | ff | ff, passives 1.2 |
|---|---|---|---|---|---|
| EN high, source stepping only (as S10) | found | - | found | found | failed |
| EN high, gmin then source stepping (`noopiter`) | - | found | - | failed | found (above) |
| EN high, plain Newton, gmin, then source stepping | failed | found | found | found | found |
| PFD's EN low, source stepping only | found | found | found | found | found |
| PFD's EN low, gmin stepping (`noopiter`) | found | found | found | found | found |

The edge decks take the last row, the bias decks' method (model/measure_blocks.py). Runs of the
model bench: the note on the reruns of stopped transients.

# win bench: refused at the passives' crossings

What failed: `signoff sim signoff/godwit.toml win --corner ss --at rscale=0.8 --at cscale=0.8
--out build/crossings/win.ss_small_rc` and the same at `--corner ff --at rscale=1.2 --at
cscale=1.2` (make crossings, commit ddd506a, 2026-12-22; again in make crossings JOBS=1 ONLY=win
on 62afa4a, 2026-12-22): "SIGNOFF ERROR: the deck of bench win never uses {cscale}, which this
row or its corners set", exit 2, nothing simulated.

Cause: signoff sim checks that a deck's own text uses every parameter set with --at. The win
deck writes {vdd} and {cwire} but no ideal resistor or capacitor of its own, while the window
cell's delay is set by its resistors Rd1..Rd3 and Rc1, all {rscale} (an earlier reading of this
note said the cell holds no passives: wrong, design review finding L13). At the supply and
temperature crossings the bench ran and met both rows.

Fix: the refusal is the command's (a pending reason under 'tool:'). The own check stands in:
make crossings (doc/crossings.py, OWN) takes the deck signoff sim writes at the setting's base
corner, sets its `.param rscale` and `.param cscale` lines to the setting's, runs ngspice on it
and judges the rows window and window_lol against their limits; a run with an error is void.
Result (make crossings JOBS=1 ONLY=win on 62afa4a, 2026-12-22, doc/crossings.md): ff with
passives 1.2 met, t_win 61.575 ps, t_lol 189.06 ps; ss with passives 0.8 void, OUTL high at
+-100 ps (notes/crossings-win-lol-ss-small-passives.md). The same refusal for {cwire} was met by
giving the deck wire loads of its own.

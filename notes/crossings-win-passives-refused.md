# win bench: refused at the passives' crossings

What failed: `signoff sim signoff/godwit.toml win --corner ss --at rscale=0.8 --at cscale=0.8
--out build/crossings/win.ss_small_rc` and the same at `--corner ff --at rscale=1.2 --at
cscale=1.2` (make crossings, commit ddd506a, 2026-12-22): "SIGNOFF ERROR: the deck of bench win
never uses {cscale}, which this row or its corners set", exit 2, nothing simulated.

Cause: signoff sim checks that a deck's own text uses every parameter set with --at. The win
deck writes {vdd} and {cwire} but no ideal resistor or capacitor of its own, while the window
cell's delay is set by its resistors Rd1..Rd3 and Rc1, all {rscale} (an earlier reading of this
note said the cell holds no passives: wrong, design review finding L13). At the supply and
temperature crossings the bench ran and met both rows.

Fix: open; the deck is unchanged by make crossings. The refusal is the command's (a pending
reason under 'tool:'); the own check that stands in, the win deck rerun with rscale and cscale
changed by make crossings, is not built yet. The same refusal for {cwire} was met by
giving the deck wire loads of its own.

# A new user's first commands: a silent kit path, a traceback, figures of two runs

What failed (the design review, section Review of the logic and margins landing, L12): with
PDK_ROOT unset the benches took the kit's model from a fixed path without a word; with ngspice
off PATH `make lock` ended in a 20-line traceback; the README gave 16.8 CPU-minutes for
`make lock` and 358 for `make test` where the datasheet of the same run gave 18.3 and 376.2
(hand-copied figures, one of them the whole run's time rather than the benches'), and the plots'
titles named an older run than the table.

Cause: `bench/ngrun.py` defaulted PDK_ROOT; nothing checked the tools before the first
subprocess; the README's times were typed in, and the plots were drawn by a separate command.

Fix:

| where | what |
|---|---|
| `bench/need.sh` | PDK_ROOT set, the kit's BSIM-CMG model under it, each named tool on PATH; else one line, exit 2 |
| Makefile `lock`, `test` | call it first |
| `bench/ngrun.py` | no default kit path; PDK_ROOT unset or ngspice missing is a one-line SimError |
| `bench/deckparts.py` | iverilog missing is a one-line CtrlError |
| `doc/update_readme.py` | writes `make lock`'s bench time and the benches' CPU total under the table, read from the run folder as the datasheet reads them |
| Makefile `docs` | datasheet, README table and plots from one run folder, each naming that run |

Runs (2026-12-22): `env -u PDK_ROOT make lock` prints "godwit: PDK_ROOT is not set: ..." and
exits 2; `make lock` with a PATH holding no ngspice prints "godwit: 'ngspice' is not on PATH"
and exits 2.

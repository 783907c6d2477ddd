# flow: setup slack -1164 ps on the reset's output gate

What failed: the first flow run of the synchronous-reset logic (`signoff sim signoff/godwit.toml
flow --corner tt --out build/signoff/flow-a4a`, 2026-12-22) gave setup slack -1164.54 ps at the
slow library corner and -1079.89 ps at the fast one; every worst path ran from port rst_n to a
control output (band[0], cpc[4], ...), 165 ps of cells.

Cause: the outputs now hold their reset levels through one gate on `rst_n & rst_ref_n`
(godwit_ctrl.sv), so that the analog blocks go safe at once, REF or not. The constraints bounded
every asynchronous input with `set_max_delay 1000` from the port, and the outputs carry a 2000 ps
external delay: the required time of that one path was -1000 ps, whatever the cells.

Fix: `set_false_path -from [get_ports rst_n] -to [all_outputs]` in flow/godwit_ctrl.sdc. The fall
of rst_n is an asynchronous assertion; its rise reaches the outputs only through the reset
synchroniser's flops, whose paths stay timed.

Reset change itself (same commit): every REF-domain register resets synchronously from the
two-flop synchroniser, the FB counter has no reset, and the mixed-signal harness
(bench/ctrl_deck.sv) holds reset through REF edges (START = 0: three; START = 1: the synchronised
reset forced low through two, the outputs as forced meanwhile). Checked on 2026-12-22: logic bench
37 passed, 0 failed (`signoff sim signoff/godwit.toml logic --corner tt --out
build/signoff/logic-sr`), start-up times 501..590 REF cycles as before; loop bench at tt, N = 8
(`signoff sim signoff/godwit.toml loop --corner tt --at ndiv=8 --out build/signoff/loop-sr`):
phase error 1.108 ps, lock 0.212 us, as in S9; the harness's output timeline at band search's end
equal to the asynchronous design's, edge for edge (an Icarus run of both).

# div: miscounts at the slow end at ss (TSPC nodes leak while cell 3's clock stands still)

What failed: the divider bench at ss (0.665 V, 125 C), 0.284 GHz (the slow clamp's 0.3125 GHz /
1.1, bias and ring of the working tree of 2026-12-21), first cut of the cell (all flip-flops
TSPC): N = 9, 10, 11 and 16 failed (errors = 4); N = 10 gave FB periods of 10 then 6, N = 11 of 11
then 7, with a clean clock (N edges a window, none extra across the move from the fast end).
At 5.7 GHz every N divided. `signoff sim signoff/godwit.toml div --corner ss --out
build/signoff/h3.div.ss`, 2026-12-21.

Cause: leakage of the TSPC flip-flops' floating nodes. Cell 3 is clocked by cell 2's output,
cell 4 by cell 3's: at 0.284 GHz cell 3's clock stood still for up to 4 input periods (14 ns),
cell 4's for longer, and their floating nodes leaked: cell 4's output climbed from 0.22 to
0.35 V in 21 ns, cell 3's stored levels were seen at 0.08 to 0.21 V where 0 was stored (OA3)
and at 0.58 V where 0.66 V was (M3), and the next clock edge read them wrong. The clocks of
cells 1 and 2 stand still for at most 1.5 input periods, and their levels stayed full;
tt (25 C), ss_cold and ff (-40 C) leak far less.

Fix (spice/div.sp): cells 3 and 4 are static, each a static gate (AOI21, or an inverter for the
toggle) and a master-slave flip-flop whose latches hold through clocked feedback (div_dff,
1 fin throughout: its clock is at most CK/4, 3.8 GHz at ff). 33 devices more. Cells 1 and 2 stay
TSPC for speed; should the slow clamp move down by about 3x (a half period of cell 2's clock
near 10 ns at ss), cell 2 needs the same.

Result, same command after the fix: see the table in the note on the div bench's low-end runs
(errors = 0 at every corner).

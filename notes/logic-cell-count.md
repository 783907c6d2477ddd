# logic: 2.5 times the architecture's cell budget in the asap7 flow

What failed: the architecture's budget for the logic is 800 cells (section Budgets). The asap7 flow
maps godwit_ctrl to 2009 cells (266 um2, synthesis at the slow library) and places 2344 besides
taps and fill (signoff sim signoff/godwit.toml flow --corner tt on commit 8efeeaf, 2026-12-22).

| class | cells | um2 |
|---|---|---|
| registers (DFFASRHQNx1) | 279 | 105.8 |
| tie cells (each register's unused set or reset pin; two constant D pins) | 281 | 12.3 |
| gates | 1267 | 133.8 |
| inverters | 307 | 13.6 |
| timing repair buffers (mostly hold, register bus) | 175 | 13.0 |
| clock tree buffers and inverters | 35 | 7.5 |

Cause: 279 registers (the eight 8-bit H registers alone are 64), each the library's only
asynchronous-reset flip-flop with a tie cell on its unused set or reset pin (558 cells before any
gate), and the CPC division, band search and the counters around them.
Fix: none yet; the RTL's function is unchanged by the flow. Open for the architecture: a smaller
register file (H in fewer registers), synchronous resets where the sequence allows, or a budget
that counts the registers.

Since (signoff sim signoff/godwit.toml flow --corner tt, 2026-12-22, each run named in the notes
"flow: attempt 1 at row drc" to "flow: attempt 3 at row drc"):

| flow | RTL | cells after synthesis | placed | tie cells | registers |
|---|---|---|---|---|---|
| flow-0 (the flow's first form) | asynchronous reset | 2009 | 2344 | 281 | 279 |
| flow-r4a (committed: dont-use list, M3 grid, M2-M3 routing) | asynchronous reset | 2074 | 2428 | 281 | 279 |
| flow-a2 (scratch) | synchronous reset | 2105 | 2455 | 0 | 282 |

The dont-use list costs 65 cells. A synchronous reset removes the 281 tie cells but its gating
adds about as many gates (AND2x2 from 98 to 255), so it does not bring the count nearer 800; the
count is the registers and the logic around them, not the reset.


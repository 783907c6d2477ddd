# flow: attempt 1 at row drc, flow settings only (dont-use cells, a supply grid with -cut_pitch)

What was tried: on the flow of commit 307e361, three changes in flow/ and one run of the flow
bench with all of them (`signoff sim signoff/godwit.toml flow --corner tt --out
build/signoff/flow-a1`, 2026-12-22, FLOW_CORES=2), against the same command on the unchanged
worktree (`--out build/signoff/flow-0`, FLOW_CORES=3), which gave the 78 markers again.
- DONT_USE AO211x2 (its own GATE.ACTIVE.S.4), and AND3x1, OR3x1, AOI21x1, OAI21x1: all 31
  M1.S.2 and M1.S.6 markers of flow-0 lie on one of these four, where the router's VIA12 pad
  sticks out of the pin's M1 and makes a 20..25 nm notch or corner with the cell's own M1.
- The platform's grid without M6 (pins on M5) and `add_pdn_connect -layers {M2 M5} -cut_pitch
  {0.096 0.096}`, so that the two V4 of each crossing reach the edges of the 120 nm M5 stripe.
- Nothing for M4.

Which cells trip the deck by themselves: `flow/kit_drc.py` (every cell of the kit's GDS in four
orientations, one deck run, 2026-12-22) finds 29 of 212 cells with markers of their own:

| cells | own markers (each orientation) |
|---|---|
| AO211x2 | GATE.ACTIVE.S.4 1 |
| DFFASRHQNx1 | LIG.SDT.S.8 1, V0.S.1 1, V1.S.4 2 |
| DFFHQNx1, x2, x3, DFFHQx4 | LISD.S.4-5 1, V1.S.4 1 |
| TIEHIx1, TIELOx1 | LIG.LISD.S.7 4, V0.S.1 1 |
| DHLx1..x3; SDFH*, SDFL*; ICG* | M1.S.2; LISD.S.4-5 and M1.S.2; V0.S.1 |
| FILLERxp5, TAPCELL_WITH_FILLER | select and fin widths, met when abutted |

The library's only clean flip-flops are the negative-edge DFFLQNx1..x3 and DFFLQx4; it has no
clean flip-flop with a reset and no clean tie cell.

Figures (drc by rule; the deck counts a marker inside a cell once each orientation used):

| rule | flow-0 | flow-a1 | where (flow-a1) |
|---|---|---|---|
| GATE.ACTIVE.S.4 | 2 | 0 | AO211x2 not used |
| LIG.LISD.S.7, V0.S.1 (TIEHIx1) | 10 | 10 | inside TIEHIx1 |
| LIG.SDT.S.8, V0.S.1, V1.S.4 (DFFASRHQNx1) | 8 | 8 | inside DFFASRHQNx1 |
| M1.S.2 / M1.S.6 | 17 / 14 | 0 / 0 | - |
| V1.S.4 at the top level | 8 | 7 | pins of NAND2x1 (4), OAI22x1, HAxp5, NOR2x1 |
| M4.S.3 / M4.S.5 | 2 / 12 | 0 / 10 | router's M4, no cell in common |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 5 | 480 V4.M5.AUX.2 | every M2-M5 crossing of the grid |
| drc_violations (router 0) | 78 | 515 | row drc missed |
| setup / hold slack (ps) | 202.11 / 28.63 | 227.79 / 25.56 | met |
| core area (um2), utilisation | 652.37, 44.9 % | 663.46, 44.9 % | - |
| cells: synthesis, placed, registers | 2009, 2344, 279 | 2074, 2427, 279 | - |

Reading: the dont-use list did what was meant (GATE.ACTIVE.S.4 and every M1 marker gone; the V1.S.4
pin markers moved to other common cells, so the router, not those cells, is their cause). The
grid did not: at a 96 nm cut pitch pdngen finds no array that fits and puts one default VIA45 in
the middle of each M5 stripe, which touches neither edge, 480 times. The V5 markers go with M6,
since the deck asks each V5 for a vertical M6 edge (V5.M6.AUX.2 takes the edges at 90 degrees),
which a horizontal M6 stripe never gives. The markers inside TIEHIx1 and DFFASRHQNx1 stay while
the RTL's asynchronous reset maps to DFFASRHQNx1 with a tie cell on its unused pin.
Kept: the dont-use list. The grid is redone in attempt 3 (the note "flow: attempt 3 at row drc").

# flow: the flow's DRC deck marks the kit's cells, their pins and the supply grid

What failed: row drc. The detailed router ends with 0 violations, but the flow's KLayout deck
(`make drc`, the platform's asap7.lydrc) gives 78 markers on the routed logic (signoff sim
signoff/godwit.toml flow --corner tt on commit 8efeeaf, 2026-12-22; 100 in a first trial run of
the same floorplan before the constraints' last form, 71 with the planted fault), so
drc_violations = 78 against 0.

| rule | markers | where |
|---|---|---|
| LIG.LISD.S.7, V0.S.1, LIG.SDT.S.8, GATE.ACTIVE.S.4 | 16 | inside the kit's TIEHIx1, DFFASRHQNx1 and AO211x2 (each orientation once) |
| V1.S.4 | 12 | 4 inside DFFASRHQNx1, 8 at the top level on the cells' pins |
| M1.S.2, M1.S.6 | 31 | top level: the cells' M1 where they abut and where the router reaches their pins |
| M4.S.3, M4.S.5 | 14 | top level: tip-to-tip and parallel-run rules on M4 that the technology LEF does not give the router |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 5 | the supply grid's via arrays (the platform's M1-M2-M5-M6 grid) |

Cause: the kit's cells as drawn and the platform's technology LEF and grid, not the logic: every
marker lies in a rule that the sign-off command's ASAP7 DRC lists as broken by stock blocks too
(`signoff help decks`, section ASAP7). DFFASRHQNx1 is the library's only flip-flop with an
asynchronous reset, so each of the 279 registers is one, with a TIEHIx1 on its unused set or reset pin.
Fix, in part (the notes "flow: attempt 1 at row drc" to "flow: attempt 3 at row drc"): the
dont-use list, the M3 grid and routing on M2 and M3 leave 24 markers (signoff sim
signoff/godwit.toml flow --corner tt --out build/signoff/flow-r4a, 2026-12-22): 18 inside TIEHIx1
and DFFASRHQNx1, which stay while the RTL's reset is asynchronous, and 6 V1.S.4 and M1.S.2 where
the router lands on pins. The row stays missed and listed. The bench counts every marker of the
deck and every router violation, and prints the markers by rule and by cell.

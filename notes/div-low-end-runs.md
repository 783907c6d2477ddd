# div bench: the low-end runs stopped with "timestep too small" (R7)

What failed: in the sign-off run of 08a3af1 (tt, 2026-12-20) every divider run at the ring's
lowest reachable frequency / 1.1 (0.17 GHz) stopped 18.5 ps after its start, "Timestep too small
... trouble with node xob.x1", so div.errors was 9 and the row divider void at every corner; the
runs at 1.1 x the highest frequency all divided.

Cause: two things, both at the step.
- The start: uic with the supplies at full value and a step of up to T/50 (29 ps at 0.17 GHz).
- Every fast edge. Through OSDI, a BSIM-CMG Newton iteration that fails leaves an iterate the
  retry starts from, and the run ends whatever the step is cut to (scratch decks of the drive and
  obuf alone, 2026-12-21: an operating point of the same circuit went to NaN). The step control
  does not see an obuf edge coming: with 100 ps allowed, steps of 100 ps were taken up to the
  comparator's flip and the next one failed; chgtol = 1e-18 or trtol = 1 made no difference.
  Edges of 7 to 10 ps (obuf output, divider) take at most about 4 ps a step at tt, 3 ps at ff,
  while a low-end period is 10 to 23 ns: a uniform step costs 3000 to 6000 steps a period.
At ss_cold the slow clamp leaves the ring a 74 mV swing with 5 to 7 ns edges: obuf #2 resolves
in 1.8 ns, its inner nodes move from 0.3 ns before its output edge, and quiet steps of 1 ns
stopped runs there.
Found on the way: the old bench averaged the slow clamp's frequency from 6 ns on while VBP was
still settling until about 16 ns (tt), so f_ring_lo read high.

Fix (bench/div.py, ngspice runs through bench/ngrun.py):

| part | before | now |
|---|---|---|
| ring extremes | uic from VCTRL = VDD/2, 6 ns to settle, f over 1.6 / 46 ns | bias and lf from their operating point with VCTRL held near the clamp, the pump on, run ends at the 4th rising OP - ON crossing (`stop when` on a crossing counter), f over the last two whole periods |
| drive | ideal sine, VBP..VDD, into obuf #2 | a copy of ring stage 4 at the extreme's VBP, VBN, VBF and band lines, its inputs the ring's stage-3 levels and 10-90 % times scaled to the test frequency; OP/ON loaded as in the ring (its other elements on OP/ON, stage 1's input, obuf #1 into 20 fF); obuf #2 into the divider |
| runs | 18: each N from power-up at each end | 9: each N from power-up at 1.1 f_hi; the input then held low while bias, band lines and levels ramp to the slow clamp's; one period, then f_lo / 1.1 |
| step, high end | T/50, rerun at T/200 on a stop | breakpoints every 2.5 x min(T/50, h): ngspice then steps at most min(T/50, h), h = 0.55 x obuf #2's 10-90 % edge time at the fast clamp (3.9 ps at tt); a run that stops is rerun once at half the step, low-end windows twice as wide |
| step, low end | T/50 | breakpoints around each divider clock edge (where a pilot run of the drive alone, through the same hand-over, put it in each of its first three periods): h/2 apart within 3 edge times, 2.5 h within 8 before and 14 after, 100 ps from 1.5 x the time obuf #2's nodes first move faster than 0.2 V/ns; between edges at most T/20 and 250 ps |
| judged | the last 6 FB periods of 8.5 N + 10 input periods each N, from 2.5 FB periods after power-up | over the last N input periods of each end: one FB rising edge, N clock edges, and every node that drives a gate in the divider and obuf #2 back within 20 mV of its value N periods before, beyond what 2 ps of timing explains on its slope (at 6 GHz every node is on an edge: 24 mV was seen on a correct run at ss_cold without the slope term) |

The last row is the check's strength: the state returns after N input periods and FB rises once
in them, so every later FB period is N, not only the six seen before. Cell 4 toggles freely while
N4 = 0 (N < 16) and reaches FB only through N4, so its nodes are left out of the comparison
there. At the high end, settling after power-up took up to 28 input periods (first cut of the
cell, N = 16, tt): judged from 2N + 6.

Tried and left: starting the low end from an operating point with the divider's state held
(the drive's operating point goes to NaN); handing the state from one run to another
(a 9 GHz snapshot is never settled); letting an isolated dummy sine hold the step through its
truncation error (a third fewer steps, more CPU: more Newton iterations a step).

Results, `signoff sim signoff/godwit.toml div --corner C --out build/signoff/h3.div.C`
(2026-12-21; div as committed with this note, ring, bias, lf and obuf as in the working tree
at each run, with uncommitted edits of ring and bias in progress):

| corner | f_ring_hi GHz | f_ring_lo GHz | f_test_hi GHz | f_test_lo GHz | errors | CPU min |
|---|---|---|---|---|---|---|
| tt | 8.376 | 0.380 | 9.214 | 0.345 | 0 | 8.3 |
| ss | 5.196 | 0.3125 | 5.716 | 0.284 | 0 | 7.4 |
| ss_cold | | | | | | |
| ff | | | | | | |

With the row judged, ss (125 C) showed that the cell itself miscounted at the slow end: see the
note on the divider's slow-end leakage at ss; the figures above are on the fixed cell.

Cost: the old bench took 5 to 6 CPU-minutes a corner with its low-end runs ending at 18.5 ps;
this one takes more (table), the aim of 3 is not met. Where it goes (ss_cold): the fast end's
3N + 7 periods from power-up at about 125 steps a period, about half; the slow end's N + 2
periods at about 400; the ring at its slow clamp about 1 minute.

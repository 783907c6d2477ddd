# div bench: the ring's fast-end run ended above the soft fast clamp's level

What failed: on the proportional VCTRL clamps the div bench's ring run at the fast clamp (band 7,
100 uA pulled out of VCTRL, four crossings from bias's operating point at VCTRL = 0.16 V) ended
with VCTRL at 0.159 / 0.137 / 0.159 / 0.176 V at tt / ss / ss_cold / ff, where the clamp holds
the 100 uA at 0.135 / 0.094 / 0.143 / 0.151 V, so the bench read the ring's highest reachable
frequency off the clamp's level (8.333 / 5.184 / 5.366 / 13.563 GHz against 8.376 / 5.197 / 5.432 /
13.64 in sign-off run S4) and tested the divider below what the ring reaches; the row divider was
met (`signoff sim signoff/godwit.toml div --corner C --out build/signoff/bias.div.C`, 2026-12-21,
cells of 3f3ab40).

Cause: two things at the run's start.
- The uic start. The run lasts four ring periods (0.3..0.8 ns), and with a soft clamp the start at
  0.16 V sits inside the clamp's onset (1 uA at 0.156..0.166 V). The kit's BSIM-CMG devices have
  inner nodes (`#di`, `#t`) that an .ic can't set (ngspice: "IC on non-existent node ... ignored"),
  so under uic they start at 0 V: the clamp's wide mirror nodes take a charge kick (ML2 at 1.06 V
  against 0.49 V at t = 0, tt), the clamp pulls VCTRL up for a few hundred ps, and the pump's
  100 uA (83 mV/ns on C1) cannot bring it back within the run. Started at the clamp's own level
  instead, VCTRL still ended 10..22 mV above it (below), and after 5 ns still 2.3 mV above at tt,
  falling 0.2 mV a ns (scratch, 2026-12-21).
- Early periods. After a start from DC the ring's first period runs 7..11 % fast (tt: 9.21 GHz,
  8.43 at 2 ns, 8.41 at 20 ns), and the old run read periods two and three, which still run fast
  at the fast end and partly hid the high VCTRL; at the slow end the same window read
  0.3889 / 0.3318 / 0.2015 / 0.5749 GHz, 1..3 % under the ring bench's 0.3995 / 0.3393 / 0.2034 /
  0.5852 at the same clamp.

Tried (bench change, not kept): the fast-end run started under uic from the fast clamp's own level
(bias and lf, DC, the pump's 100 uA pulled out). VCTRL ended at 0.154 / 0.109 / 0.156 / 0.173 V;
f_ring_hi read 8.497 / 5.468 / 5.638 / 13.600 GHz; at ff the pilot at the slow end stopped on
"timestep too small" (7.9 of 10.1 ns) and the bench failed (`signoff sim ... div --corner C --out
build/signoff/bias.div2.C`, 2026-12-21).

Fix (bench/div.py, bench/ngrun.py):

| part | before | now |
|---|---|---|
| clamp state | bias and lf, .op with VCTRL held at 0.16 V (fast) or 0.71 VDD (slow) | bias and lf, .op with the pump's 100 uA on the clamp: VCTRL's DC level and every node |
| ring run start | uic from those nodes, OP and ON kicked apart | the transient's own operating point, VCTRL held at the clamp's DC level by .ic and released at t = 0, OP and ON kicked apart by .ic, every other bias and lf node as .nodeset; `rshunt=1e9 itl1=500 noopiter` as in the ring bench (with neither the .ic on VCTRL nor these options, the operating point failed at ss_cold) |
| judged | periods two and three from the start | the two periods after 3 ns (crossing counter gated on from 3 ns) |
| check | none | `vctrl_dc_hi_v`, `vctrl_dc_lo_v` printed beside `vctrl_hi_v`, `vctrl_lo_v`; the bench fails if either differs by more than 3 mV (`vctrl_off_mv`) |
| stops | the two ring runs rerun at half the step; each N at half the step with its windows twice as wide, on any failure | one mechanism, `ngrun.at_step`: a run stopped by "timestep too small" reruns once at half the step, says so, and is counted (`reruns`); used for both ring runs, the pilot, each N (windows twice as wide) and the power run. Other failures are not rerun |

Later (2026-12-22, the design review's L9): `ngrun.at_step` and the figure `reruns` are gone; no
divider-bench run stopped at any corner (it read reruns = 0 throughout), and a stop now fails the
bench (the note on the reruns of stopped transients).

Settling after 3 ns (scratch, tt, 20 ns run from the same start, 2026-12-21): 8.4234 GHz at
2.9 ns, 8.4187 at 4.3 ns, 8.4126 at 19.6 ns, so the bench reads the fast end about 0.1 % high.

Results, `signoff sim signoff/godwit.toml div --corner C --out build/signoff/div.C` (2026-12-21,
bench of this change on the cells of 43c154d, whose bias differs from 3f3ab40's in a comment; all four run, two at a
time; bench_cpu_s and bench_sim_ns as the bench printed them). Before: the runs named under What
failed.

| corner | VCTRL fast end: run / DC level (V) | VCTRL slow end: run / DC level (V) | f_ring_hi GHz (before; S4) | f_ring_lo GHz (before; S4) | f_test_hi / f_test_lo GHz | errors | reruns | CPU min (before) | simulated ns (before) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1354 / 0.1354 | 0.4110 / 0.4110 | 8.422 (8.333; 8.376) | 0.3988 (0.3889; 0.3797) | 9.265 / 0.3626 | 0 | 0 | 7.8 (7.6) | 455 (460) |
| ss | 0.0947 / 0.0947 | 0.4074 / 0.4074 | 5.398 (5.184; 5.197) | 0.3388 (0.3318; 0.3125) | 5.938 / 0.3080 | 0 | 0 | 6.7 (7.3) | 542 (549) |
| ss_cold | 0.1440 / 0.1440 | 0.3670 / 0.3670 | 5.616 (5.366; 5.432) | 0.2031 (0.2015; 0.2116) | 6.177 / 0.1847 | 0 | 0 | 7.4 (8.0) | 815 (824) |
| ff | 0.1512 / 0.1512 | 0.4249 / 0.4249 | 13.517 (13.563; 13.64) | 0.5841 (0.5749; 0.6344) | 14.868 / 0.5310 | 0 | 0 | 7.8 (7.7) | 327 (326) |

The slow end now agrees with the ring bench's range_low at the same clamp within 0.3 % at every
corner. At ff the fast end reads 0.3 % under the old run and 0.9 % under S4: the ring settled at
the clamp's level runs 13.52 GHz, where the first periods after a start run 14.5 GHz; S4 (the
comparator clamp, 0.152 V) and the old run read early periods. The ring bench's 13.63 GHz at the
same VCTRL also comes from a short run after a DC start (not checked here). The two ring runs
cost 27..35 CPU s a corner (11.8 s at tt before); the bench's total stays within the spread of
the loaded machine.

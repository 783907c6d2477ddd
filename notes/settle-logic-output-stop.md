# settle: the settling run stopped at a logic output

What failed: the settling run (the logic's RTL through d_cosim, the ring as a behavioural
stand-in) stopped with "timestep too small" at tt and ss_cold, N = 16 (1.25 ps steps), at the
lock flag's instant, 252.061 ns (its REF edge at 252.011 ns plus the 50 ps clock to output), and
at ff, N = 8 (2.5 ps steps). The stop left a step of 1.6e-24 s ("trouble with node
alg_out#branch_1_15", the output bridge). Rerun of ff, N = 8 on the bench without the rerun path
(`signoff sim signoff/godwit.toml settle --corner ff --at ndiv=8 --out build/signoff/diag-ff-8
-j 1`, 2026-12-23): stopped at 106.029 ns, timestep 3.1e-24 s, before the lock flag.

Cause: the settling run's largest step divides the logic's clock to output (50 ps = 40 x 1.25 ps
= 20 x 2.5 ps). d_cosim times an output from the co-simulation's time, which is an accepted step
of the analog run (Icarus's 1 ps tick clamped up to it), so the output falls 50 ps after an
accepted step. Where the run takes its largest step all the way, the 40th (or 20th) step, summed
step by step, lands a few units of the last place short of that instant (1.3e-22 s at 92 ns), and
the step left to it fails Newton at every cut down to the minimum. The 20 ps output edges, the REF
source's edge timing and the lock flag's path do not enter: any output of the logic can stop a
run, and whether one does rests on rounding alone, which is why the same deck went through at
one corner and N and stopped at another, and why 51 ps went through.

Shown on a deck of its own (REF's source and kit buffer as in the bench, a 4-bit counter clocked
by REF through d_cosim with the bench's bridges, 0.5 fF and an inverter on the outputs, 400 or
600 ns, a counter output changing at every REF edge; scratch, tt, 2026-12-23): the last accepted
step 1.32e-22 s short of an accepted step 40 steps (50 ps) earlier plus 50 ps.

| largest step | clock to output | REF phase offsets run | stopped |
|---|---|---|---|
| 1.25 ps | 50 ps | 12: 0, 0.1, 0.2, 0.3, 0.4, 0.7 ps (400 ns); 0.05, 0.15, 0.25, 0.5, 0.75, 1.1 ps (600 ns) | 5: 0, 0.1, 0.7, 0.75, 1.1 ps |
| 1.25 ps | 51 ps | 0 (400 ns) | none |
| 1.2 ps | 50 ps | 10: 0, 0.1, 0.2, 0.4 ps (400 ns); 0.05..1.1 ps as above (600 ns) | none |
| 2.5 ps | 50 ps | 0, 0.3, 0.6, 0.9, 1.3 ps (400 ns) | 2: 0.9, 1.3 ps |
| 2.4 ps | 50 ps | 11: the five above (400 ns); 0.05..1.1 ps as above (600 ns) | none |

Fix (bench): the settling run's largest step 1.2 ps with the phase step (N = 16) and 2.4 ps
without (N = 8), neither a divisor of 50 ps; the clock to output stays 50 ps. The rerun with 51 ps
(CTRL_TCQ_RERUN) is gone: a settling run that stops fails the bench. The timers take the flag's
digital node, as before. The loop bench ran the same RTL at up to 2.5 ps a step, the same hazard;
it now takes 2.4 ps (loop at tt, N = 16 and 8, no stop, 2026-12-23; note "loop: timestep too
small at 50 steps a cycle").

Earlier, not landed (the design review, section Review of the logic and margins landing, L9): the
clock to output at 51 ps from the start at every corner (`signoff sim signoff/godwit.toml settle
--corner C --at ndiv=16`, 2026-12-22). Every settling run went through, but agree_settle moved to
20.04 % at ff (limit 20 %), where the 2 % settling time sits on a cycle boundary
(notes/settle-model-offset.md, attempt 3):

| corner | settle_err_pct, 51 ps | in S10 | overshoot_err_pct, 51 ps | in S10 | settling run CPU (min) |
|---|---|---|---|---|---|
| tt | 11.73 | 11.73 (the 51 ps rerun) | 4.434 | 4.434 | 21.8 (S10 with the rerun: 42.7) |
| ss_cold | 13.21 | 13.21 (the 51 ps rerun) | 0.957 | 0.957 | 23.9 (45.7) |
| ss | 8.633 | 8.472 (50 ps) | 10.22 | 10.28 | 23.7 (25.9) |
| ff | 20.04 | 11.70 (50 ps) | 5.728 | 0.967 | 22.7 (27.6) |

## Runs with the fix

`signoff sim signoff/godwit.toml settle --corner C --out build/signoff/s16-C -j 1` (C = tt, ss,
ss_cold, ff; N = 16 and 8 one after the other; 0.15 fF; 2026-12-23), the bench of commit
06c8351. All eight settling runs ran through at their own step, one settle deck each, with no
stop and no rerun (no "timestep too small" in any log):

| corner | N = 16, 1.2 ps: lock flag (us) | agree_settle (%) | S11 (%) | agree_overshoot (%) | static offset (ps) | N = 8, 2.4 ps: lock flag (us) |
|---|---|---|---|---|---|---|
| tt | 0.212 | 10.91 | 11.73 (51 ps rerun) | 4.865 | -0.469 | 0.216 |
| ss | 0.204 | 8.259 | 8.472 | 10.57 | +0.952 | 0.248 |
| ss_cold | 0.232 | 12.90 | 13.21 (51 ps rerun) | 1.471 | -1.759 | 0.192 |
| ff | 0.192 | 17.41 | 11.70 | 3.983 | +1.074 | 0.216 |

agree_settle at ff rose 5.7 points from S11's, 2.6 points inside its 20 % limit (2 % settling:
transistor 44.37 ns, model 52.09 ns); its cause was not looked into here.

At 0.3 fF (`signoff sim signoff/godwit.toml settle --corner C --at ndiv=16 --at cwire=0.3e-15
--out build/signoff/s16w-C -j 1`, 2026-12-23) the settling runs at tt, ss and ss_cold also ran
through at 1.2 ps with no stop and no rerun: agree_settle 12.66, 3.46 and 26.93 % (missed at
ss_cold, 26.74 % before; Godwit-clock: margins with doubled wire loads). ff at 0.3 fF was not run.

# obuf: the power-down current, and a gated buffer that broke the benches' operating points

What failed: with BIAS_EN = 0 and PRESET high (the logic's OFF state) the whole loop draws
1.63 mA at tt (1.24 mA ss, 2.20 mA ff), more than it draws running at 4 GHz: VBP goes to VDD,
the ring's outputs park at 0.64 V (tt), and both buffers' 8-fin input branches conduct through
their 24-fin mirrors (K3's sizes; the design review's 0.1 mA was for 1-fin inputs). Scratch
decks (spice/pll.sp with the cells as landed, the S8 run's headers, supply ramped over 1 ns,
current averaged over 30..40 ns; 2026-12-22):

| deck | tt | ss | ff |
|---|---|---|---|
| cells as landed, whole loop (uA) | 1633 | 1244 | 2197 |
| attempt 1, whole loop (uA) | 56 | 21 | 55 |
| attempt 1, of it: divider / filter (uA) | 45.7 / 8.6 | 3.6 / 9.9 | 41.8 / 11.8 |

Attempt 1 (scratch, not landed): an EN pin on obuf (BIAS_EN in spice/pll.sp): comparator 1 loses
its footer, comparator 2 its mirror's header, x1 held high by a 1-fin PMOS, so that x1 and x2
part and the balancing pair does not fight itself (with both comparators cut and x1 = x2 the
pair alone drew 58 uA a buffer); footers 32 fins and headers 48 in both comparators for
symmetry. The buffer's power-down current fell to 15 nA. It broke the benches' operating points:
the buffer bench's ideal deck at tt did not converge with an off twin PMOS on x2 (without the
twin it did), its tuning deck at ss_cold did not converge until the new nodes had nodesets, and
with those (inside the cell) the seeded netlist's flattener refused the line and the ss_cold
tuning deck failed at its next step; the div bench's power-down deck stopped at 0.37 ns
(trouble with the bias's node x). The div bench at tt met its row (errors 0; CKOUT duty 49.92 %,
obuf #1 0.172 mW against 0.194).

Fix: open (signoff/pending, power-down-current). A gated buffer needs each bench's start to
know its new nodes, or a gating that adds no node on the buffer's signal path.

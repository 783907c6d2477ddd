# buffer bench: a seeded deck's operating point failed at the balanced ring

What failed: first cut of bench/buffer.py, tt, seed 4 on the 1-fin obuf (scratch run with
SIGNOFF_HEADER and SIGNOFF_NETLIST set by hand, 2026-12-21): "Transient op failed, timestep too
small ... trouble with node xb.x" after gmin and source stepping, also with every node's
nodeset from the ideal deck's operating point, with the bias's nodes from the same seed's bias
alone (which converged), without noopiter, and with more gmin and source steps.

Cause: the ring's operating point is its balanced, metastable point; with the seed's offsets
Newton did not find it (the bias alone, same draws, converged at once).

First fix: 100 uA drawn out of OP until 10 ps holds the ring off balance for the operating point,
then the ring starts from there; every seeded deck takes nodesets from the ideal deck's
operating point (same source). Seeds 4 and 5 then ran (duty 48.7 and 50.8 %, 1-fin obuf, tt).

Later (signoff sim signoff/godwit.toml buffer --corner ff, 2026-12-21): seed 3 lost its
operating point from the ideal deck's nodesets at a retuned VCTRL, and seed 17 from those and
from the bias's rough nodesets as well. The bench then tried four starts in turn and counted
them (op_retries: 16 at ff, 1 at ss_cold, 0 at tt and ss): a restart path the sign-off never
saw (the design review, section Review of the logic and margins landing, L9).

## Second cause and fix (2026-12-23)

Cause: Newton on the whole seeded deck still meets the ring's four-stage loop and the obufs'
comparators at high gain. A diverging step there turns the bias's nodes to NaN too (the log
names xb.x), though the bias alone has a plain operating point.

Fix: in a seeded deck every node but the bias's (105 of 141 at band 3, ff) is held at the
ideal deck's operating-point voltage through a B-source of 10 mS, i = v(hold) * 10 mS *
(v - V_ideal), with v(hold) 1 until 10 ps and 0 from 15 ps (let go with the kick). The bias
keeps the ideal deck's nodesets alone and solves its own point. One operating point a seeded
run, no restart: a seed whose operating point fails fails the bench. Held nodes sat within
1.7 mV (ff) and 1.0 mV (ss_cold) of the ideal deck's voltages at the operating point.

Operating point of all 30 seeds at the ideal deck's VCTRL (op-only decks as the bench writes
them; scratch driver build/scratch/opseeds.py with each corner's header and cells from
`signoff sim signoff/godwit.toml buffer --corner ff`, 2026-12-23; ff band 3, VCTRL 0.26637 V;
ss_cold band 7, VCTRL 0.22003 V):

| start | ff: failed | ss_cold: failed | op time a seed |
|---|---|---|---|
| no hold, ideal nodesets (the old first start) | 2 (seeds 17, 23) | 2 (15, 16) | ~6 s |
| ring outputs held (8 nodes, the uncommitted first cut) | 2 (23, 27; bias NaN at xb.x) | 0 | ~6 s |
| every node held | 0 | 0 | 0.3 s |
| every node but the bias's held (the fix) | 0 | 0 | 1 s |

Every node held converged too, but the bias then settles from the ideal deck's point for about
3 ns (VBN 16 mV and Y 20 mV off at ss_cold, seed 2): the ring ran 3.609 GHz at 2 ns against
3.528 GHz from its own point (+2.3 %), so the bias is left free.

The hold ends at 15 ps, 1.985 ns before T_SETTLE (2 ns); after 15 ps its current is zero.
Duty and frequency of seeds that converge with both starts, at the ideal deck's VCTRL (same
driver and date; one transient each, 8 CKOUT cycles after 2 ns):

| corner | seed | held: f (GHz), duty (%) | no hold: f (GHz), duty (%) | duty, held - no hold |
|---|---|---|---|---|
| ff | 1 | 4.16789, 54.0726 | 4.16790, 54.0777 | -0.005 |
| ff | 2 | 3.50524, 51.0451 | 3.50571, 51.0651 | -0.020 |
| ff | 4 | 3.97333, 48.6225 | 3.97329, 48.6209 | +0.002 |
| ss_cold | 1 | 4.16411, 54.5693 | 4.16356, 54.5699 | -0.001 |
| ss_cold | 2 | 3.52845, 51.4731 | 3.53118, 51.5780 | -0.105 |
| ss_cold | 3 | 4.13666, 51.4678 | 4.13597, 51.4652 | +0.003 |

Where the two differ it is the unheld start that has not settled: cycle by cycle, ss_cold
seed 2 from its own operating point reads 51.65 % at 2.0 ns falling to 51.54 % at 4.5 ns; held,
51.46..51.48 % from 1 ns on. ff seed 2: 51.08 % falling to 51.05 % unheld; 51.04..51.06 % held
from 0.5 ns on. The hold starts the ring from its mean state rather than a kicked one.

## Bench runs

`GODWIT_NPAR=2 signoff sim signoff/godwit.toml buffer --corner C --out build/signoff/buf-C -j 1`,
2026-12-23, one corner at a time on two cores of a shared machine. Before: the runs of
2026-12-22 with the four starts (the note on benches rerunning stopped transients, its Runs).

| corner | duty_low (%) | before | duty_high (%) | before | sigma (%) | CPU (min) | wall (min) | simulated (ns) | Newton iterations | operating points failed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45.34 | 45.35 | 54.52 | 54.53 | 1.529 | 16.4 | 8.9 | 449 | 714780 | 0 |
| ss | 44.56 | 44.54 | 53.97 | 53.98 | 1.568 | 12.9 | 7.2 | 444.4 | 684420 | 0 |
| ss_cold | 45.44 | 45.44 | 54.97 | 54.98 | 1.589 | 19.1 | 10.3 | 478.7 | 756710 | 0 |
| ff | 45.50 | 45.50 | 54.75 | 54.76 | 1.542 | 19.7 | 10.8 | 459 | 751630 | 0 |

Every seed's operating point converged at its first and only start; no transient stopped. The
duty figures move by 0.02 % at most, the size of the unheld start's settling above; both rows
stay missed (pending duty_low, duty_high: the ring's own output offset, notes/obuf-duty-mismatch.md).

# ring bench: one transient a point cost too much at the slow end

What failed: with the new band plan (band 0 at half its former frequency) the ring bench's one-run-a-
point scheme would have doubled its slow-end runs; the sign-off run of 2026-12-21 already took 7.0
(tt) to 12.4 (ss_cold) CPU-minutes, most of it in the slow end: a run pays its op, three to four
start-up periods and, where the window came out short, a second run.
Cause: the step cannot follow the period. The longest step that holds is 4 ps at tt and 5 ps at
ss_cold, whatever the period (notes/ring-bench-timestep.md), so a 23 ns period (band 0 at ss_cold's
slow end) costs 4600 steps of about 3.5 ms. Longer steps fail on the obuf loads and on any fast
CMOS edge (scratch decks, tt, 2026-12-21):

| deck | longest step | result |
|---|---|---|
| ring + bias + two obuf, band 0, VCTRL = VDD - 0.22 V | 10 ps, 20 ps | timestep too small at 0.82 ns, 27 ps |
| same, itl4 = 100 / gear / reltol 1e-4 / trtol 1 / klu / sparse | 20 ps | timestep too small |
| same, obufs replaced by 1 fF | 20 ps | runs (4 s against 25 s at 4 ps) |
| two obuf alone, 0.3 GHz sine in | 20 ps | timestep too small at 1.7 ns |
| two kit inverters, 0.3 GHz sine in | 20 ps / 100 ps | runs / timestep too small |

Fix (bench/ring.py, bench/drift.py): stepped runs. The ring runs on through several levels of one
transient (bands, or VBP with VBN held) and an XSPICE counter of OP - ON crossings moves to the next
level after two crossings where the band steps by one (the first whole period after the step agrees
with a settled one within 2e-5), else three (after a VBP step the first whole period is up to 1 %
off and the second within 0.12 %; after band 7 to band 0 the first is 17 % off, the second settled).
The run stops itself at the last level (`stop when`), or when a digital watchdog sees no crossing
for eight estimated periods. Each run starts in its fastest band, so the start-up is cheap; band 0
at the slow VCTRL clamp starts in band 7. A level that does not complete fails the bench where the
ring must run; a level that holds another count of crossings fails it everywhere.

Failures met on the way:

| seen | cause | fix |
|---|---|---|
| a level held two crossings, not three | adc_bridge's band between in_low and in_high gives X; a slow edge counted twice | OP - ON into an SR latch through two comparators at +-20 mV |
| stepped runs cost twice a plain run | the analog watchdog (a capacitor reset by a switch at every edge) forced steps and rejected points | watchdog of digital parts only (d_osc ticks, cleared by each edge) |
| every stepped run stopped at once | the watchdog's capacitor charged to a huge value in the op | .ic v(tmr) = 0, then the digital watchdog |
| single-level runs never stopped | the counter had too few bits to reach the stop level | one bit more (level n reachable) |
| ring current off by up to 2 % a period | trapezoid over the samples inside a period drops the edge slivers | charge integral interpolated at the crossings |
| "singular matrix" in bias ops at ss and ff (a failure under bench/ngrun.py) | the VCTRL comparators' first plain Newton step | noopiter: every op starts with gmin stepping |
| runs stopped now and then on "timestep too small, cause unrecorded" (tt, ss_cold, ff), then ran at half the step | the watchdog's ticks from an XSPICE d_osc; level steps in 2 ps | ticks from a pulse source through adc_bridge, levels change in 20 ps (each stopped deck then ran through) |
| band 0 at the VBP clamp (1 mA into VBP) read 0.205 GHz, one run a point 0.190 | started in band 7: with 1 mA held in VBP the clamp settles over five periods after the band step (0.238, 0.206, 0.193, 0.191, 0.190) | that run starts in band 0 |

Check (tt, 2026-12-21, same netlist): the former bench (one run a point) in a scratch folder against
signoff sim signoff/godwit.toml ring --corner tt: every f within 0.22 %, K_V and K_VBP within 0.6 %,
kicks and clamp points equal (after the fix above), 676 against 315 CPU-seconds.

# obuf: CKOUT duty under seeded mismatch misses 50 +- 3 % at 3 sigma

What failed: rows duty_low (at least 47 %) and duty_high (at most 53 %), buffer bench (bias,
ring in band search's band at the VCTRL for 4 GHz, obuf #1 into 20 fF, obuf #2 loading the ring;
all devices seeded, 30 seeds, 15 mV/sqrt(nfin) a device instance).

| attempt | cells | run (2026-12-21) | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| 0 | S5's obuf (1-fin inputs, 3-fin mirrors) | bench/buffer.py at tt by hand on 01a0579's cells, seeds untuned (3.63..4.43 GHz) | 49.72 % | 2.66 % | 41.74 % | 57.69 % |
| 1 | inputs 8 fins, mirrors 24 fins, 1.35 fF off the ring's OP and ON (K3) | signoff sim signoff/godwit.toml buffer --corner tt, each seed at 4 GHz | 49.94 % | 1.53 % | 45.35 % | 54.53 % |
| 1 | the same | same, --corner ss | 49.26 % | 1.57 % | 44.54 % | 53.98 % |
| 1 | the same | same, --corner ss_cold | 50.21 % | 1.59 % | 45.44 % | 54.98 % |
| 1 | the same | same, --corner tt --at cwire=0.3e-15 (band 6) | 49.96 % | 1.56 % | 45.26 % | 54.65 % |
| 1 | the same | same, --corner ff (16 runs started again after a failed operating point) | 50.13 % | 1.54 % | 45.49 % | 54.76 % |
| 2 | attempt 1 with inputs AC-coupled and biased at the ring's common mode (below; not committed) | signoff sim signoff/godwit.toml buffer --corner tt, bench starting the coupling caps settled (below) | 49.96 % | 0.90 % | 47.25 % | 52.66 % |

Cause: after K3's fix the ring's own mismatch sets most of the spread. Attempt 1's decks at tt
rerun with the obufs' draws set to zero, then with the ring's and bias's set to zero (scratch,
first 16 seeds): sigma 1.49 % from ring and bias alone, 0.74 % from the obufs alone, 1.62 %
with all (the same 16 seeds). Seed 1: OP - ON averages +20 mV over a cycle at 367 mV amplitude
(duty of OP - ON itself 51.7 %), from the last stage's 2-fin pmos_slvt loads (10.6 mV sigma
each); an input offset of obuf cannot remove a DC offset of its input signal.

Fix: not found within the task. Larger obuf inputs would not do it (the ring's part alone gives
mean +- 3 sigma of about 45.6..54.6 %), and each further fin loads OP and ON (1.35 fF of
2.7 fF at tt is already taken off). What would: inputs AC-coupled and biased at the ring's
common mode (removes the ring's DC offset), or the slow duty-correction loop of K3 around the
whole path; either settles over tens of ns, so the bench must start each seed from the loop's
settled state or run that long (about 10x the present 87 runs of 6 ns a corner).

## Attempt 2: inputs AC-coupled at the ring's common mode (not committed)

Cell (scratch, on b7345ef): in each obuf, OP and ON reach the four input gates through 10 fF
({10f*cscale}) each; both gate nodes ip, in are biased through 500 kOhm ({500k*rscale}) from cm,
the mean of OP and ON through 1 MOhm each. Differential time constant about 5.4 ns at tt (corner
30 MHz, against 0.18 GHz at ss_cold for the divider's instance); the load on OP and ON is 10 fF
in series with the gates, about as before, so the ring's fixed caps were left as they are.

Bench (scratch): a transient from the held ring starts the caps off their settled charge by
up to 0.35 V (about 30 ns to settle), so every run starts them from the run before it (same
seed): the first from the held operating point and the means over the measured cycles, later
ones moved by the error mean(ip) - mean(cm) over the cycles divided by its gain (0.55
differential, 0.28 common at tt, both measured on the ideal netlist's tune runs; scaled to the
corner's cscale * rscale). A seed's chosen run more than 1 mV off runs again from its own
result (at most twice, else the bench fails). First cut: `.ic` on ip and in (runs at tt and ss
below). At ss_cold and ff that `.ic` lost seed 1's operating point from all four starts (node
xb.x; the same deck without the `.ic` lines converged); the second cut sets the charge by
currents into ip and in for the operating point, released at 10 ps with the ring's hold
(runs at ff and ss_cold below). At ff that cut ran seed 1 (and seeds 1..3 in a first
run: 51.24 % mean over 3 seeds, nominal 50.36 %), but the bench failed where the held operating
point itself differs from run to run: OP at t = 0 was 0.02, 0.27 or 0.47 V in seed 27's runs
(the four starts and the retuned VCTRL), and the currents carry the charge only relative to the
op's OP - ON. An op-only run ahead of each transient, currents set from its OP and ON, would
close that; not tried within the task.

| corner | run (2026-12-21, scratch cell and bench, 30 seeds) | mean | sigma | mean - 3 sigma | mean + 3 sigma | runs | CPU |
|---|---|---|---|---|---|---|---|
| tt | signoff sim signoff/godwit.toml buffer --corner tt (GODWIT_NPAR=2), `.ic` start | 49.96 % | 0.90 % | 47.25 % | 52.66 % | 99 (4 extra for the caps) | 13.3 min |
| ss | same, --corner ss (GODWIT_NPAR=1), `.ic` start; nominal duty 49.38 % | 49.27 % | 0.98 % | 46.34 % | 52.19 % | 94 (2 extra) | 12.3 min |
| ff | same, --corner ff (GODWIT_NPAR=2), current start | failed: a chosen run 9.06 mV off cm after 2 extra runs (seeds 13, 16, 18, 23, 27 ran extra) | | | | about 100 | |
| ss_cold | same, --corner ss_cold (GODWIT_NPAR=1), current start | failed: seed 18's chosen run 1.85 mV off cm after 2 extra runs | | | | | |
At tt the first 9 seeds (same command, GODWIT_NPAR=3) gave sigma 1.03 %, mean + 3 sigma 53.30 %.
Largest |mean(ip) - mean(cm)| over the measured cycles at tt: 0.88 mV (the 30 seeds and the
ideal netlist).

What is left at tt: a linear fit of the 30 duties on obuf #1's four threshold differences
(Nia - Nib, Nic - Nid, Npm1 - Npo1, Npm2 - Npo2) explains sigma 0.83 % of the 0.90 %; the
rest (the ring's waveform, the later stages) is about 0.35 %. Comparator 1 weighs most: 0.082
and 0.125 %/mV for its input pair and its 24-fin mirror, against 0.027 and 0.074 %/mV for
comparator 2's. Larger mirrors load only obuf's own nodes; larger inputs load OP and ON. At ss
the same fit explains 0.89 % of 0.98 %, and the nominal duty has moved to 49.38 % (50.36 % at
ff, 50.07 % at tt): at a mean of 50 % the same sigma would give 47.07 % at ss.

Why not committed: the div bench at tt (signoff sim signoff/godwit.toml div --corner tt --out
build/signoff/a2_div_tt, 2026-12-21) stopped in ring_lo ("transient stopped at 7.554e-09 s",
again at half the step), after 15 s. Its start forces OP = 0.7 V and ON = 0 at the operating
point, so the caps start 0.35 V off: in rises to 0.85 V (above VDD), CKDIV stays low for the
first 7.3 ns, and the run stopped at its first edges (scratch rerun of that deck to 7.5 ns). The
settle and loop benches start the whole deck from an operating point as well, and judge FB and
CKOUT edges a few ns in (the settle bench's hold frequency from CKOUT's edges after 4.5 ns).
Before such a cell can land, every bench that starts the ring from a forced or held operating
point must start the caps settled (or the coupling goes to CKOUT's instance alone, and settle
and loop still need it for CKOUT's edges). Not run with this cell: the ring bench, the div
bench at ss, ss_cold and ff.

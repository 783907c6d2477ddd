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

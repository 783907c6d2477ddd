# Sampled loop model

`model/loop.py`: the loop of the Godwit-clock architecture (section Loop equations, section Model),
advanced from event to event with closed-form pieces between events. No simulator, numpy only.

## Equations

| quantity | equation | code |
|---|---|---|
| gains | K_V = −∂f/∂VCTRL, K_VBP = −∂f/∂dvbp (Hz/V, central difference ±1 mV) | `gains` |
| pump currents | I_CP1 = ½(i_up + i_dn), I_CP2 = ½(i2_up + i2_dn) at VCTRL | `closed_form` |
| natural frequency | ωN² = I_CP1·K_V/(N·C1) | `wn_squared` |
| damping | ζ·ωN = I_CP2·K_VBP/(2·N·gm_b) | `zeta_wn` |
| equivalent resistor | R_eq = 2ζ/(C1·ωN) = ρ·(K_VBP/K_V)/gm_b, ρ = I_CP2/I_CP1 | `closed_form` |
| sampled-loop limit | 2π·ζ·x + π²·x² < 1, x = fN/fref | `limit_sum` |
| injection (F1) | I_CP1 → I_CP1 + I_LOCK, I_CP2 → I_CP2 + I_LOCK2; m = 1 + I_LOCK/I_CP1; ωN and ζ × √m when I_LOCK2/I_CP2 = I_LOCK/I_CP1 | `closed_form(inject=True)` |
| VCTRL | C1·dV/dt = −i_up·UP + i_dn·DN − il_up·SPU + il_dn·SPD | `simulate` |
| VBP excursion | C2·d(dvbp)/dt = −gm_b·dvbp − i2_up·UP + i2_dn·DN − il2_up·SPU + il2_dn·SPD, held in dvbp_window (A1) | `simulate` |
| ring | f = ring_f(VCTRL, dvbp) + f_off + f_x(t); FB edge after N ring cycles | `simulate` |
| disturbance | f_x(t): a frequency added to the ring's, linear between its points (a piece ends at each), held beyond them | `simulate(f_x=)` |
| sampled type-II loop | e[k+1] = (1 − Kp)·e[k] − Ki·Σ_{j≤k} e[j] | `step_fit` |
| its gains | Kp = 2ζ·ωN·T = K_VBP·I_CP2/(gm_b·N·fref), Ki = (ωN·T)² = K_V·I_CP1/(N·C1·fref²) | `step_fit` |
| the model's domain | limit sum < 1 at the start VCTRL and at the lock point (injecting when FL_EN may be up), else ValueError naming the sum and the limit (K9, L10); `closed_form` flags it as `past_limit` | `within_limit`, `simulate`, `step_fit` and every entry built on them |
| with a disturbance | e[k+1] = (1 − Kp)·e[k] − Ki·Σ_{j≤k} e[j] − ∫_cycle f_x/f dt · T; a step Δf: −(Δf/f)·T a cycle | `disturbance_peak` |

Signs: e = t(FB) − t(REF); e > 0 gives UP of e + t_rst and DN of t_rst. UP sinks from VCTRL and VBP,
and a lower VCTRL or VBP speeds the ring, so K_V, K_VBP and all currents are positive in a loop with
negative feedback. A pump measured with the wrong sign runs as positive feedback: `closed_form`
raises, `simulate` slips cycles, `lock_time` reports no lock.

## State and events

| state | meaning |
|---|---|
| VCTRL | C1's voltage; a ramp between events |
| dvbp | VBP minus its replica level; an exponential towards I2/gm_b (τ2 = C2/gm_b), or held at a window edge |
| φ | ring cycles since the last FB edge |
| UP, DN | the tri-state PFD's flops; both high for t_rst, then reset |
| lead | time the single-sided pulse began (REF for UP, FB for DN) |
| pending | REF edges still waiting for their FB edge (slip) |
| FL_EN, counters | lock_detect stand-in (acquiring, locked) |

| event | effect |
|---|---|
| REF edge | sets UP; lost while UP is high (slip) or in the reset; latches the last cycle's INW and OUTL |
| FB edge (φ = N) | sets DN; lost while DN is high or in the reset; φ ← 0 |
| both high | reset ends t_rst later |
| lead + t_win | SPU (SPD) starts if the pulse is still single-sided: width \|e\| − t_win (F5) |
| clamp | dvbp reaches a window edge and stays while the pump pushes it outward |
| piece limit | T/8 while a pump is on; halved where ring_f bends (band ends, table nodes) |

Per piece the pump currents are taken at VCTRL in the piece's middle, ring_f is taken linear in VCTRL
and quadratic in dvbp (three points of the excursion), and the phase integrates in closed form:
φ(t) = f0·t + ½·a1·t² + Fd·Δd·τ2·(u − g) + Fdd·Δd²·τ2·(u − 2g + ½g(2 − g)), u = t/τ2, g = 1 − e^(−u).
A piece is halved until the approximation's midpoint error, times the piece's length, stays under
t_tol = 5 fs of timing. The FB edge is the Newton root of φ(t) = N − φ inside its piece.

## PFD, window and lock detect

| flag | rule |
|---|---|
| err[k] | FB edge that ended (or began) the pulse REF edge k fell in, minus REF edge k; nan only for a slip unresolved at the run's end |
| INW[k] | REF edge k paired with an FB edge and \|err\| < t_win |
| OUTL[k] | not paired, or \|err\| > t_lol = 3·t_win |
| counters | clear for the first 3 cycles after the PFD's enable |
| acquiring | kcut consecutive INW: FL_EN falls; lock_count consecutive INW: lock |
| locked | 4 consecutive OUTL: loss of lock, FL_EN re-armed (fl_en: the fast-lock enable), acquiring |
| start_locked | the run starts in the locked state, injection cut, counters not held |
| lock time | REF edge after the cycle that completes lock_count, from REF edge 0 |
| re-lock time | lol flag (REF edge after the 4th OUTL cycle) to the next lock flag |
| over_range[k] | ring above f_div_max at any piece end in cycle k |

err0 places the first FB edge (the ring's phase before it is not modelled). f0 sets the ring's start
frequency as an offset f0 − ring_f(vctrl0, dvbp0) added to ring_f for the whole run, so the loop can
start in lock at any VCTRL.

## Stepping form (the logic bench's plant)

`simulate` runs `events`, a generator over the same event loop. Under a `Control` (`events(ctl=)`)
it yields after each REF edge and takes, for the next cycle, what the logic drives:

| input | effect |
|---|---|
| loop | the Loop of the present band, N and CPC (`fit.make_loop`); VCTRL, dvbp, φ and the PFD carry over |
| PFD_EN | low: REF and FB edges set neither UP nor DN; falling clears UP, DN and pending |
| PRESET | VCTRL held at V_PRE, no ramp |
| FL_EN | gates SPU, SPD in place of the lock_detect stand-in, which does not run |
| window flags | INW, OUTL as above, both low in a cycle whose PFD_EN was low (F2) |

`model/plant.py` (`Plant`) wraps it for the logic bench: `step()` takes the RTL's outputs after a
REF edge and returns that cycle's FB edges and the flags the win cell latches at its end. Its
tables are `model/plant/CORNER.json`, generated by `model/plant_table.py` from a model bench
run (the bench writes the measured ring and block dicts as measured.json). A band the model bench
measured at V_PRE only runs at f(V_PRE) while PRESET holds (the PFD may not be enabled there); a
CPC it did not measure scales the nearest measured code's currents; BIAS_EN low drops FB edges;
`jump(dt)` steps REF's phase.

## Figures

`step_fit` fits the odd part of the responses to +step and −step (even-order bends of measured
tables cancel) with the sampled type-II recurrence above: a least-squares guess from
e[k+1] − e[k] = −Kp·e[k] − Ki·Σe[j], then Gauss-Newton on the output error. Its fN and ζ are the
loop equations' own parameters (F7). The recurrence's poles mapped by s = ln(z)/T give the s-plane
equivalent: at x = 0.05 the sampled loop settles like a continuous loop about 20% faster and more
damped than the loop equations say (fn_s_hz, zeta_s).

`settle_metrics`: final = mean of the last 8 samples; settling time = time of the last sample with
\|err − final\| > band·\|step\|; overshoot = largest excursion past final, opposite to the step's
first error, in % of \|step\|.

Nominal numbers of the plan at tt, N = 16: C1 1.2 pF, C2 100 fF, gm_b 0.4 mS, 2I_D 80 µA, CPC 15
(I_CP1 = 6.25 µA), y = 10/12 (I_CP2 = 66.7 µA), I_LOCK = I_CP1, I_LOCK2 = I_CP2, K_V 17.6 GHz/V,
K_VBP 13.1 GHz/V (linear ring, clipped at 3.0 and 5.2 GHz), t_rst 25 ps, t_win 50 ps, window ±0.2 V.
Run of 2026-12-21 (the script below, from the project's root, `PYTHONPATH=. python3`):

| figure | plain | injecting (m = 2) |
|---|---|---|
| fN, closed form | 12.05 MHz | 17.04 MHz |
| ζ, closed form | 0.901 | 1.275 |
| limit sum | 0.296 | 0.592 |
| fN, ζ from step_fit (5 ps) | 12.04 MHz, 0.899 | — |
| s-plane equivalent | 14.54 MHz, 1.075 | — |
| lock time, preset +5%, worst of 16 phases | 0.196 µs | 0.188 µs |
| lock time, preset −5%, worst of 16 phases | 0.196 µs | 0.188 µs |

Each lock_time call above took 0.10..0.12 s CPU (16 runs to the lock flag). Cost goes with
ring_f's calls: 2..5 a piece, more where pieces are halved at a table's nodes, so a table ring_f
should be read with scalar code rather than numpy on every call.

```python
from model.loop import Loop, closed_form, step_fit, lock_time
i1, i2 = 15 / 192 * 80e-6, 10 / 12 * 80e-6
c = lambda i: (lambda v: i)
ring = lambda v, d: min(max(4e9 - 17.6e9 * (v - 0.244) - 13.1e9 * d, 3.0e9), 5.2e9)
lp = Loop(ndiv=16, c1=1.2e-12, c2=100e-15, gm_b=0.4e-3, i_up=c(i1), i_dn=c(i1), i2_up=c(i2),
          i2_dn=c(i2), il_up=c(i1), il_dn=c(i1), il2_up=c(i2), il2_dn=c(i2), ring_f=ring,
          dvbp_window=(-0.2, 0.2), t_rst=25e-12, t_win=50e-12, f_div_max=6e9, v_match=(0.15, 0.45))
print(closed_form(lp, 0.244), closed_form(lp, 0.244, inject=True), step_fit(lp, 0.244))
print(lock_time(lp, 0.244 - 0.05 * 4e9 / 17.6e9, True))
```

## Loss of lock, re-lock and a supply step

Re-lock (`relock_time`, K8) is taken as the product meets it without auto re-lock: the loop
locked at its lock level with injection cut, the reference's phase jumps at a REF edge, and a
jump that keeps the error beyond t_lol for 4 consecutive cycles raises lol; FL_EN is re-armed
(fast lock) or stays low (no injection) and acquisition goes on from where the loop is, no
preset, no band search. Jumps are spread evenly over one REF period, (k/16 − ½)·T for k = 0..15;
those that keep lock are left out, and the figure is the worst over the rest, lol flag to lock
flag. Lock from the far end (`lock_time` from the end of the chosen band's usable VCTRL range
farther from the lock level) runs the band's curve measured out to both ends of the range
(`measure_ring.band_wide`); the loop's scalars stay those at the lock level.

The supply step (`disturbance_peak`, K2) is the measured pushing of the ring as a disturbance
f_x(t) = (Δf/f)(t)·N·fref on the loop locked at N = 16, injection cut and re-armed at a loss of
lock: the peak of |err| minus the same run without f_x, worst over 8 onsets spread in a REF
period. The pushing comes from `measure_supply.push`: bias, lf, idle cp and ilock (FL_EN low),
ring and both obuf wired as in spice/pll.sp, the PFD off, the band band search picks for N = 16,
VCTRL held at its lock level by a start-up aid for 3 ns, then on C1 alone; VDD +10 mV in 0.1 ns
at 10 ns; f period by period from OP − ON over 30 ns after the step; peak over 1 ns averages,
settled over the last 4 ns. At 2.5 ps a step; a run stopped by "timestep too small" reruns once
at 1.25 ps (ff). About 1.2..2.1 CPU-min a corner, 3.8..4.1 at ff with the rerun.

Linear loop of the tests (fN 12.5 MHz, ζ 0.75, N = 16), ring +1 % from a REF edge on
(`python3 -m pytest -q model/tests`, 2026-12-21):

| figure | peak \|err\| |
|---|---|
| sampled recurrence, worked by hand | 60.05 ps, 3 cycles on |
| `disturbance_peak` | 60.57 ps |
| continuous loop, 0.441·(Δf/f)/ωN | 56.1 ps |

## What the model leaves out

| left out | effect |
|---|---|
| ring phase before the first FB edge | err0 stands for it |
| divider miscounts above f_div_max | flagged per cycle, the divider still divides by N |
| pump switching transients, charge sharing, clock feedthrough | only the currents' static values at VCTRL |
| VBN following VCTRL through the bias | carried inside ring_f's VCTRL axis |
| VCTRL rails | none unless `v_rails` is given; the measured pump curves carry the headroom |
| PFD and window delays other than t_rst and t_win | none; flags act from the next REF edge |
| synchroniser latency of the logic | none |
| noise and jitter | none |

## Tests

`python3 -m pytest -q model/tests`: a closed form worked by hand; step_fit against the closed form
(F7); a doubled K_V seen as √2 in fN; a pump of the wrong sign; injection × √m and I_LOCK on C1
alone (F1); injection only beyond t_win (F5); lock_detect's counts; a cycle slip through the
tri-state PFD; the VBP window (A1); divider over-range; settle_metrics worked by hand; a garbled
Loop refused; the event engine against a 0.1 ps fixed-step integration of the same loop; step_fit
refusing a loop past the sampled-loop limit (K9); every entry (simulate, lock_time, relock_time,
disturbance_peak, step_fit, the logic's stepping form) refusing ωN/ωref = 0.08, ζ 0.7 with
injection m = 4 (limit sum 1.66) and running it without injection (L10); a frequency disturbance worked by hand in open
loop and through the sampled recurrence; loss of lock and re-lock from a REF phase jump.

#!/usr/bin/env python3
"""buffer bench: CKOUT's duty cycle at 4 GHz through ring, bias and obuf #1, under seeded mismatch."""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import mismatch  # noqa: E402
import ngrun  # noqa: E402
from bench_time import print_bench_time, print_figures  # noqa: E402
from model import band_search, measure_ring  # noqa: E402
from model.ctx import Ctx  # noqa: E402

F_OUT = 4e9             # CKOUT frequency
NDIV = 16               # band search's N for 4 GHz
SEEDS = range(1, 31)    # fixed seeds, one flattened netlist each
NPAR = int(os.environ.get("GODWIT_NPAR", "2"))   # ngspice processes at once
TUNE_STEPS = 4          # secant steps on ln f for VCTRL at 4 GHz, ideal netlist
TUNE_TOL = 0.005        # |f / 4 GHz - 1| after them, or the bench fails
SEED_STEPS = 2          # the same on each seeded netlist, from the ideal netlist's VCTRL
SEED_TOL = 0.01         # |f / 4 GHz - 1| of a seeded ring after them (one seed ran 9 % fast untuned)
DONE = 2e-4             # secant steps stop this near 4 GHz
G_HOLD = 10e-3          # S a held node of a seeded deck until 15 ps: within 1.7 mV of the ideal (ff)
STEP = 2e-12            # 125 steps a cycle at 4 GHz
T_SETTLE = 2e-9         # start-up kick and the bias's settling
N_MEAS = 8              # CKOUT cycles measured
F_LOW = 0.85            # a seeded ring may run this much slower (seed 5 at tt: 0.96)


def fail(msg):
    print("buffer bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def deck(ctx, name, band, vctrl, bias0, step, nodes=None, op_only=False):
    """Bias at a held VCTRL, ring in band, obuf #1 into 20 fF and obuf #2 into the divider's
    stand-in (2 fF), as measure_ring loads it. nodes: every node's voltage at the ideal
    netlist's operating point, as nodesets, every node but the bias's held there until 15 ps."""
    b = [ctx.vdd * ((band >> k) & 1) for k in range(3)]
    d = "* buffer bench: CKOUT duty, band %d, VCTRL %.5f V\n" % (band, vctrl) + ctx.incl()
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.6f\n" % vctrl
    d += "Vb0 b0 0 %g\nVb1 b1 0 %g\nVb2 b2 0 %g\n" % tuple(b)
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n"
    d += "Xo1 op on ck1 vdd 0 obuf\nXo2 op on ck2 vdd 0 obuf\nCck1 ck1 0 20f\nCck2 ck2 0 2f\n"
    for net in ("vbp", "vbn", "op", "on", "ck1", "ck2"):
        d += "Cw_%s %s 0 {cwire}\n" % (net, net)
    # 100 uA out of OP holds the ring off its balanced point for the operating point, released
    # at 10 ps: from the balanced point a seeded deck's operating point failed (seed 4, tt)
    d += "Ik op 0 pulse(100u 0 10p 5p 5p 1 2)\n"
    if nodes:
        # seeded: every node but the bias's held at the ideal deck's voltage through G_HOLD, let go
        # with the kick over 10..15 ps. Newton then meets no ring or comparator loop; the bias
        # solves its own point (held too, it settled for ~3 ns: f +2.3 % at 2 ns, ss_cold seed 2).
        d += "Vhold hold 0 pwl(0 1 10p 1 15p 0)\n"
        held = [n for n in sorted(nodes) if not n.startswith("xb.") and n not in ("vbp", "vbn")]
        for k, n in enumerate(held):
            d += "Bhold%d %s 0 i=v(hold)*%g*(v(%s)-%.6f)\n" % (k + 1, n, G_HOLD, n, nodes[n])
        d += "".join(".nodeset v(%s)=%.6f\n" % kv for kv in sorted(nodes.items()))
    else:
        # the bias loop's start (the -40 C operating point fails without it)
        d += (".nodeset v(xb.x)=%.4f v(vbp)=%.4f v(vbn)=%.4f v(xb.y)=0.3\n" % (vctrl, bias0[0], bias0[1])
              + ".nodeset v(xb.oh)=%.4f v(xb.ohb)=0 v(xb.ol)=0 v(xb.olb)=%.4f\n" % (ctx.vdd, ctx.vdd))
    if op_only:
        return d + ".option rshunt=1e9 itl1=500 noopiter\n.control\nop\nprint all\n.endc\n.end\n", None
    tend = T_SETTLE + (N_MEAS + 2) / (F_LOW * F_OUT)
    d += ".option method=trap rshunt=1e9 itl1=500 noopiter\n.tran %.4g %.6g 0 %.4g\n" % (step, tend, step)
    d += ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    d += "wrdata %s.dat v(op) v(on) v(ck1)\n.endc\n.end\n" % name
    return d, tend


def op_nodes(ctx, band, vctrl, bias0):
    """Every node's voltage at the deck's operating point on the ideal netlist."""
    d, _ = deck(ctx, "op", band, vctrl, bias0, STEP, op_only=True)
    log = ctx.run("op", d)
    skip = ("vdd", "en", "vc", "b0", "b1", "b2")
    nodes = dict((k, float(v)) for k, v in re.findall(r"^([a-z][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$",
                                                      log, re.M) if k not in skip)
    if any(n not in nodes for n in ("vbp", "xb.x", "op", "on", "xr.p1", "xo1.y1")):
        raise ngrun.SimError("op: no operating point of the ideal deck in its log")
    return nodes


def measure(ctx, name, band, vctrl, bias0, nodes=None):
    """(ring frequency, CKOUT duty) over N_MEAS cycles after T_SETTLE."""
    d, tend = deck(ctx, name, band, vctrl, bias0, STEP, nodes)
    ctx.run(name, d, tend=tend)
    w = ctx.data(name)
    t = w["time"]
    ck = w["v(ck1)"]
    if not np.all(np.isfinite(ck)):
        raise ngrun.SimError("%s: CKOUT is not finite" % name)
    r = ngrun.edges(t, ck, ctx.vdd / 2)
    f = ngrun.edges(t, ck, ctx.vdd / 2, rising=False)
    r = r[r > T_SETTLE]
    if len(r) < N_MEAS + 1:
        raise ngrun.SimError("%s: %d CKOUT rising edges after %.1f ns, %d needed"
                             % (name, len(r), T_SETTLE * 1e9, N_MEAS + 1))
    r = r[:N_MEAS + 1]
    duty = []
    for k in range(N_MEAS):
        fk = f[(f > r[k]) & (f < r[k + 1])]
        if len(fk) != 1:
            raise ngrun.SimError("%s: %d falling CKOUT edges in cycle %d" % (name, len(fk), k))
        duty.append((fk[0] - r[k]) / (r[k + 1] - r[k]))
    freq = N_MEAS / (r[-1] - r[0])
    return freq, float(np.mean(duty)), float(np.std(duty))


def secant(ctx, name, band, v, slope, steps, lims, at, nodes=None):
    """VCTRL for 4 GHz in band: a run at v, then at most steps secant steps on ln f (the first
    with slope, d ln f / d VCTRL), stopping within DONE of 4 GHz. Returns every (VCTRL, f, duty)."""
    pts = []
    for k in range(steps + 1):
        f, duty, _ = measure(ctx, "%s%d" % (name, k), band, v, at(v), nodes)
        pts.append((v, f, duty))
        if abs(f / F_OUT - 1) < DONE or k == steps:
            break
        if len(pts) > 1:
            (v0, f0, _), (v1, f1, _) = pts[-2], pts[-1]
            if v1 != v0 and (math.log(f1) - math.log(f0)) / (v1 - v0) < 0:
                slope = (math.log(f1) - math.log(f0)) / (v1 - v0)
        v = min(max(v + (math.log(F_OUT) - math.log(f)) / slope, lims[0]), lims[1])
    return pts


def nearest(pts, tol, what):
    """The point of pts nearest 4 GHz; fails beyond tol."""
    best = min(pts, key=lambda p: abs(p[1] / F_OUT - 1))
    if abs(best[1] / F_OUT - 1) > tol:
        raise ngrun.SimError("%s: the ring reaches %.4f GHz at best (VCTRL %.4f V) after %d runs"
                             % (what, best[1] / 1e9, best[0], len(pts)))
    return best


def tune(ctx, band, v_pre, f_pre, bias):
    """VCTRL that puts the ring at 4 GHz in band on the ideal netlist: a log-linear first guess
    from the band's preset frequency, then at most TUNE_STEPS secant steps on ln f. Returns the
    point, all points, VBP and VBN there, the slope d ln f / d VCTRL and the VCTRL limits."""
    at = lambda v: (float(np.interp(v, bias["vctrl"], bias["vbp"])),
                    float(np.interp(v, bias["vctrl"], bias["vbn"])))
    lims = (bias["vctrl"][0], bias["vctrl"][-1])
    v = min(max(v_pre + math.log(f_pre / F_OUT) / measure_ring.KV_LOG, lims[0]), lims[1])
    pts = secant(ctx, "tune", band, v, -measure_ring.KV_LOG, TUNE_STEPS, lims, at)
    best = nearest(pts, TUNE_TOL, "band %d, ideal netlist" % band)
    slope = -measure_ring.KV_LOG
    if len(pts) > 1:
        (v0, f0, _), (v1, f1, _) = pts[-2], pts[-1]
        if v1 != v0 and (math.log(f1) - math.log(f0)) / (v1 - v0) < 0:
            slope = (math.log(f1) - math.log(f0)) / (v1 - v0)
    return best, pts, at, slope, lims


def main():
    start = time.time()
    ctx = Ctx.from_env("buffer")
    try:
        v_pre = measure_ring.vpre(ctx)
        bias = measure_ring.bias_dc(ctx)
        f_pre, _, _ = measure_ring.presets(ctx, v_pre, bias)
        band, _ = band_search.search(f_pre, NDIV)
        (vctrl, f_nom, duty_nom), pts, at, slope, lims = tune(ctx, band, v_pre, f_pre[band], bias)
        nodes = op_nodes(ctx, band, vctrl, at(vctrl))

        def one(seed):
            c = mismatch.seeded_ctx(ctx, seed, "s%02d" % seed)
            sp = secant(c, "duty", band, vctrl, slope, SEED_STEPS, lims, at, nodes)
            v, f, duty = nearest(sp, SEED_TOL, "seed %d" % seed)
            return seed, f, duty, v, len(sp), sp[0][1], mismatch.summary(c.draws)

        with ThreadPoolExecutor(NPAR) as ex:
            res = list(ex.map(one, SEEDS))
    except (ngrun.SimError, ValueError, OSError, KeyError) as e:
        fail(str(e))
    print("note: band %d (band search's choice for N = %d at V_PRE = %.4f V, %.3f GHz there); "
          "VCTRL for 4 GHz on the ideal netlist:" % (band, NDIV, v_pre, f_pre[band] / 1e9))
    for k, (v, f, d) in enumerate(pts):
        print("note: step %d: VCTRL %.5f V, %.4f GHz, duty %.3f %%" % (k, v, f / 1e9, 100 * d))
    print("note: CKOUT duty over %d cycles after %.1f ns, obuf #1 into 20 fF; flattened and seeded: "
          "bias, ring and both obufs, delvtrand sigma %.0f mV/sqrt(nfin*nf*m) a device instance; "
          "each seeded ring brought to 4 GHz by VCTRL (at most %d secant steps), as the loop would"
          % (N_MEAS, T_SETTLE * 1e9, 1e3 * mismatch.SIGMA_1FIN, SEED_STEPS))
    for seed, f, d, v, n, f0, summ in res:
        print("note: seed %d (%s): %.4f GHz at the ideal VCTRL, %.4f GHz at VCTRL %.5f V after %d "
              "runs: duty %.3f %%" % (seed, summ, f0 / 1e9, f / 1e9, v, n, 100 * d))
    duty = 100 * np.array([r[2] for r in res])
    freq = np.array([r[1] for r in res]) / 1e9
    freq0 = np.array([r[5] for r in res]) / 1e9
    vs = np.array([r[3] for r in res])
    figs = {
        "band": band,
        "vctrl_v": vctrl,
        "f_nominal_ghz": f_nom / 1e9,
        "duty_nominal_pct": 100 * duty_nom,
        "f_seed_min_ghz": float(freq.min()),
        "f_seed_max_ghz": float(freq.max()),
        "f_untuned_min_ghz": float(freq0.min()),
        "f_untuned_max_ghz": float(freq0.max()),
        "vctrl_seed_min_v": float(vs.min()),
        "vctrl_seed_max_v": float(vs.max()),
        "runs": len(pts) + 1 + sum(r[4] for r in res),
        "sigma_1fin_mv": 1e3 * mismatch.SIGMA_1FIN,
        "seeds": len(duty),
        "seed_first": SEEDS[0],
        "seed_last": SEEDS[-1],
        "duty_mean_pct": float(np.mean(duty)),
        "duty_sigma_pct": float(np.std(duty, ddof=1)),
        "duty_min_pct": float(duty.min()),
        "duty_max_pct": float(duty.max()),
    }
    figs["duty_low_pct"] = figs["duty_mean_pct"] - 3 * figs["duty_sigma_pct"]
    figs["duty_high_pct"] = figs["duty_mean_pct"] + 3 * figs["duty_sigma_pct"]
    print_figures(figs, fail)
    print_bench_time(start)


if __name__ == "__main__":
    main()

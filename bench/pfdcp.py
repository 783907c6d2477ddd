#!/usr/bin/env python3
"""pfdcp bench: static phase error at the worst N's lock point, leakage onto VCTRL in, under seeded mismatch."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import mismatch  # noqa: E402
import ngrun  # noqa: E402
import pump  # noqa: E402
from bench_time import print_bench_time, print_figures  # noqa: E402
from model import band_search, fit, measure_ring  # noqa: E402
from model.ctx import Ctx  # noqa: E402

NS = range(8, 17)
T_LOOP = 1.0 / band_search.F_REF     # the loop's REF cycle: leakage flows all of it
SEEDS = range(1, 31)    # fixed seeds, one flattened netlist each
NPAR = int(os.environ.get("GODWIT_NPAR", "2"))   # ngspice processes at once
FLAT_TOL = 0.05e-12     # flattened with every draw zero against the hierarchical deck
# a seed whose main pump does not change sign over the pump bench's errors (-24..+16 ps) runs once
# more over these (seed 28 at ss_cold did not)
WIDE_ERRS_PS = (0, -16, 16, -32, 32, -48, 48, -64, 0, -4, 4)


def fail(msg):
    print("pfdcp bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def lock_points(ctx):
    """Every N: band search's band on this corner's ring, the CPC the logic writes there (the
    register defaults' table) and the VCTRL where that band runs at N x F_REF."""
    k_dac, h = band_search.register_defaults()
    # measure_ring.measure's steps, the bands' curves NPAR at once (no VBP reach: not used here)
    v_pre = measure_ring.vpre(ctx)
    bias = measure_ring.bias_dc(ctx)
    f_pre, _, _ = measure_ring.presets(ctx, v_pre, bias)
    lims = measure_ring.usable_range(ctx)
    want = sorted({band_search.search(f_pre, n)[0] for n in NS})
    with ThreadPoolExecutor(NPAR) as ex:
        curves = ex.map(lambda b: measure_ring.band_curves(ctx, v_pre, bias, b, f_pre[b], lims), want)
    ring = dict(v_pre=v_pre, f_pre=f_pre, bands=dict(zip(want, curves)))
    out = {}
    for n in NS:
        band = band_search.search(ring["f_pre"], n)[0]
        code = band_search.cpc(k_dac, h, band, n)
        if not 1 <= code <= 63:
            raise ValueError("CPC %d outside 1..63 for N = %d, band %d" % (code, n, band))
        f = ring["bands"][band]["f"]
        if not f.min() <= n * band_search.F_REF <= f.max():
            raise ValueError("N = %d: %.3f GHz outside band %d's measured %.3f..%.3f GHz"
                             % (n, n * band_search.F_REF / 1e9, band, f.min() / 1e9, f.max() / 1e9))
        out[n] = dict(band=band, cpc=code, vctrl=fit.v_lock(ring, band, n))
    return ring, out


def balance(ctx, vctrl, code, tag, wide=None):
    """The balance deck with lf and the loop's REF cycle over the pump bench's errors; wide None:
    once more over the wide errors where the main pump does not change sign."""
    if not wide:
        try:
            return pump.balance(ctx, vctrl, code, pump.ERRS_PS, T_LOOP, tag), False
        except ngrun.SimError as e:
            if wide is not None or "changes sign 0 times" not in str(e):
                raise
    return pump.balance(ctx, vctrl, code, WIDE_ERRS_PS, T_LOOP, tag + "w"), True


def main():
    start = time.time()
    ctx = Ctx.from_env("pfdcp")
    try:
        ring, pts = lock_points(Ctx.from_env("pfdcp_ring"))
        # the nominal deck at every N's lock point: the worst N has the largest offset, leakage in
        with ThreadPoolExecutor(NPAR) as ex:
            nom_w = dict(zip(NS, ex.map(lambda n: balance(ctx, pts[n]["vctrl"], pts[n]["cpc"],
                                                          "n%d" % n), NS)))
        nom = {n: nom_w[n][0] for n in NS}
        worst = max(NS, key=lambda n: abs(nom[n]["main"]))
        p, nominal = pts[worst], nom[worst]
        vc, code = p["vctrl"], p["cpc"]
        # the same errors as the nominal run: the deck's charge depends on the cycles before
        flat, _ = balance(mismatch.seeded_ctx(ctx, 0, "flat", sigma_1fin=0.0), vc, code, "flat",
                          nom_w[worst][1])
        if abs(flat["main"] - nominal["main"]) > FLAT_TOL:
            raise ngrun.SimError("flattened deck balances at %.4f ps against %.4f ps hierarchical"
                                 % (flat["main"] * 1e12, nominal["main"] * 1e12))

        def one(seed):
            c = mismatch.seeded_ctx(ctx, seed, "s%02d" % seed)
            try:
                b, wide = balance(c, vc, code, "s")
            except ngrun.SimError as e:
                if "changes sign 0 times" not in str(e):
                    raise
                # no balance over the wide errors either: the idle current onto VCTRL
                i0 = float(c.data("bal_sw")["i(vc)"][0]) + vc / pump.RSHUNT
                return seed, None, mismatch.summary(c.draws), i0
            return seed, b, mismatch.summary(c.draws), wide

        with ThreadPoolExecutor(NPAR) as ex:
            out = list(ex.map(one, SEEDS))
    except (ngrun.SimError, ValueError, OSError) as e:
        fail(str(e))
    res = [r for r in out if r[1] is not None]
    lost = [r for r in out if r[1] is None]
    print("note: band search's model on this corner's ring (V_PRE %.4f V): each N's band, the CPC "
          "the logic writes (register defaults), the VCTRL where the band runs at N x %.0f MHz; the "
          "pump bench's balance deck there with lf on VCTRL and VBP (PRESET low) and bias on VCTRL, "
          "VCTRL held; charge a loop cycle (%.1f ns): the deck's %.1f ns cycle as run plus the "
          "operating point's idle current (leakage) over the rest, the deck's %.0f Gohm shunt at "
          "VCTRL taken out; without leakage: less the idle current read before each edge"
          % (ring["v_pre"], band_search.F_REF / 1e6, T_LOOP * 1e9, pump.T_REF * 1e9,
             pump.RSHUNT / 1e9))
    for n in NS:
        b = nom[n]
        print("note: N = %d: band %d, CPC %d, VCTRL %.4f V, idle current onto VCTRL %+.2f nA; main "
              "pump's balance %+.3f ps with leakage, %+.3f ps without%s"
              % (n, pts[n]["band"], pts[n]["cpc"], pts[n]["vctrl"], b["i_idle"] * 1e9,
                 b["main"] * 1e12, b["main_idle"] * 1e12, " (worst)" if n == worst else ""))
    print("note: seeds at N = %d (band %d, CPC %d, VCTRL %.4f V), flattened and seeded; delvtrand "
          "sigma %.0f mV/sqrt(nfin*nf*m) a device instance"
          % (worst, p["band"], code, vc, 1e3 * mismatch.SIGMA_1FIN))
    for seed, b, s, wide in res:
        print("note: seed %d (%s): main %+.3f ps with leakage (%+.3f without, idle %+.2f nA), "
              "resistor pump %+.3f ps%s"
              % (seed, s, b["main"] * 1e12, b["main_idle"] * 1e12, b["i_idle"] * 1e9,
                 b["res"] * 1e12, ", over the wide errors" if wide else ""))
    if lost:
        spe = np.array([r[1]["main"] for r in res]) * 1e12
        fail("%d of %d seeds have no balance at N = %d (VCTRL %.4f V, CPC %d) over errors of "
             "-64..+48 ps: %s; the other seeds: mean %+.3f ps, sigma %.3f ps"
             % (len(lost), len(out), worst, vc, code,
                ", ".join("seed %d, idle current onto VCTRL %+.4g uA" % (r[0], r[3] * 1e6)
                          for r in lost), np.mean(spe), np.std(spe, ddof=1)))
    spe = np.array([r[1]["main"] for r in res]) * 1e12
    spe0 = np.array([r[1]["main_idle"] for r in res]) * 1e12
    gap = np.array([abs(r[1]["main_idle"] - r[1]["res"]) for r in res]) * 1e12
    # the idle current before each edge against the operating point's, every run at the worst N
    drift = max(float(np.max(np.abs(b["i_quiet"])))
                for b in [nominal, flat] + [r[1] for r in res])
    figs = {
        "ndiv": worst,
        "band": p["band"],
        "cpc": code,
        "vctrl_v": vc,
        "vpre_v": ring["v_pre"],
        "i_idle_na": nominal["i_idle"] * 1e9,
        "nominal_balance_ps": nominal["main"] * 1e12,
        "nominal_no_leak_ps": nominal["main_idle"] * 1e12,
        "flat_balance_ps": flat["main"] * 1e12,
        "nominal_max_ps": max(nom[n]["main"] for n in NS) * 1e12,
        "nominal_min_ps": min(nom[n]["main"] for n in NS) * 1e12,
        "idle_drift_na": drift * 1e9,
        "sigma_1fin_mv": 1e3 * mismatch.SIGMA_1FIN,
        "seeds": len(spe),
        "seed_first": SEEDS[0],
        "seed_last": SEEDS[-1],
        "spe_mean_ps": float(np.mean(spe)),
        "spe_sigma_ps": float(np.std(spe, ddof=1)),
        "spe_min_ps": float(np.min(spe)),
        "spe_max_ps": float(np.max(spe)),
        "spe_no_leak_mean_ps": float(np.mean(spe0)),
        "spe_no_leak_sigma_ps": float(np.std(spe0, ddof=1)),
        "gap_mean_ps": float(np.mean(gap)),
        "gap_max_ps": float(np.max(gap)),
        "wide_reruns": sum(r[3] for r in res) + sum(nom_w[n][1] for n in NS),
    }
    figs["spe_3sigma_ps"] = abs(figs["spe_mean_ps"]) + 3 * figs["spe_sigma_ps"]
    figs["spe_no_leak_3sigma_ps"] = abs(figs["spe_no_leak_mean_ps"]) + 3 * figs["spe_no_leak_sigma_ps"]
    print_figures(figs, fail)
    print_bench_time(start)


if __name__ == "__main__":
    main()

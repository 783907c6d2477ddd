#!/usr/bin/env python3
"""pfdcp bench: static phase error of pfd and cp, win and ilock loading them, under seeded mismatch."""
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
from model.ctx import Ctx  # noqa: E402

SEEDS = range(1, 31)    # fixed seeds, one flattened netlist each
NPAR = int(os.environ.get("GODWIT_NPAR", "2"))   # ngspice processes at once
FLAT_TOL = 0.05e-12     # flattened with every draw zero against the hierarchical deck
# a seed whose main pump does not change sign over the pump bench's errors (-24..+16 ps) runs once
# more over these (seed 28 at ss_cold did not)
WIDE_ERRS_PS = (0, -16, 16, -32, 32, -48, 48, -64, 0, -4, 4)


def fail(msg):
    print("pfdcp bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    start = time.time()
    ctx = Ctx.from_env("pfdcp")
    try:
        vp = pump.v_pre(ctx)
        nominal = pump.balance(ctx, vp, pump.CPC_BAL)
        flat = pump.balance(mismatch.seeded_ctx(ctx, 0, "flat", sigma_1fin=0.0), vp, pump.CPC_BAL)
        if abs(flat["main"] - nominal["main"]) > FLAT_TOL:
            raise ngrun.SimError("flattened deck balances at %.4f ps against %.4f ps hierarchical"
                                 % (flat["main"] * 1e12, nominal["main"] * 1e12))

        def one(seed):
            c = mismatch.seeded_ctx(ctx, seed, "s%02d" % seed)
            try:
                b, wide = pump.balance(c, vp, pump.CPC_BAL), False
            except ngrun.SimError as e:
                if "changes sign 0 times" not in str(e):
                    raise
                b, wide = pump.balance(c, vp, pump.CPC_BAL, WIDE_ERRS_PS), True
            return seed, b["main"], b["res"], mismatch.summary(c.draws), wide

        with ThreadPoolExecutor(NPAR) as ex:
            res = list(ex.map(one, SEEDS))
    except (ngrun.SimError, ValueError, OSError) as e:
        fail(str(e))
    print("note: each pump's zero-charge phase error at the PFD's inputs (FB - REF), the pump "
          "bench's balance deck at VCTRL = V_PRE = %.4f V, CPC %d, flattened and seeded; "
          "delvtrand sigma %.0f mV/sqrt(nfin*nf*m) a device instance"
          % (vp, pump.CPC_BAL, 1e3 * mismatch.SIGMA_1FIN))
    for seed, m, r, s, wide in res:
        print("note: seed %d (%s): main %+.3f ps, resistor pump %+.3f ps%s"
              % (seed, s, m * 1e12, r * 1e12, ", over errors of -64..+48 ps" if wide else ""))
    spe = np.array([r[1] for r in res]) * 1e12
    gap = np.array([abs(r[1] - r[2]) for r in res]) * 1e12
    figs = {
        "vctrl_v": vp,
        "nominal_balance_ps": nominal["main"] * 1e12,
        "flat_balance_ps": flat["main"] * 1e12,
        "sigma_1fin_mv": 1e3 * mismatch.SIGMA_1FIN,
        "seeds": len(spe),
        "seed_first": SEEDS[0],
        "seed_last": SEEDS[-1],
        "spe_mean_ps": float(np.mean(spe)),
        "spe_sigma_ps": float(np.std(spe, ddof=1)),
        "spe_min_ps": float(np.min(spe)),
        "spe_max_ps": float(np.max(spe)),
        "gap_mean_ps": float(np.mean(gap)),
        "gap_max_ps": float(np.max(gap)),
        "wide_reruns": sum(r[4] for r in res),
    }
    figs["spe_3sigma_ps"] = abs(figs["spe_mean_ps"]) + 3 * figs["spe_sigma_ps"]
    print_figures(figs, fail)
    print_bench_time(start)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Model bench: the sampled loop model on this corner's measured blocks."""
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ngrun  # noqa: E402
from bench_time import print_bench_time  # noqa: E402
from model import area, band_search, fit, measure_blocks, measure_ring, measure_supply, noise  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import plant  # noqa: E402
from model.ctx import Ctx  # noqa: E402

F_REF = 250e6
NS = range(8, 17)
LIMIT_S = 1.5e-6             # all_n: lock within 1.5 us
LIMIT_FAR_S = 3e-6           # lock from the far end of the band's usable range (K8)


class Stage(RuntimeError):
    """A failure named by its stage of the bench."""


def fail(msg):
    print("model bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    start = time.time()
    ctx = Ctx.from_env("meas")
    figs = {}
    meas = ngrun.Meter()
    try:
        k_dac, h = band_search.register_defaults()
        # this corner's ring, every band that band search picks for N = 8..16
        with meas:
            ring = measure_ring.measure(ctx, lambda fp: sorted({band_search.search(fp, n)[0] for n in NS}))
        choice = {n: band_search.search(ring["f_pre"], n)[0] for n in NS}
        codes = {n: band_search.cpc(k_dac, h, choice[n], n) for n in NS}
        bad = [n for n in NS if not 1 <= codes[n] <= 63]
        if bad:
            fail("CPC outside 1..63 for N = %s" % bad)
        b16, v16 = choice[16], fit.v_lock(ring, choice[16], 16)
        # here, not beside the blocks: both run the deck clamps
        lims = measure_ring.usable_range(ctx)
    except (ngrun.SimError, ValueError, OSError) as e:
        fail(str(e))
    jit_loop = {}

    # two chains side by side, each deck in its own file as one at a time: the blocks, the loops
    # and the jitter; N = 16's band over the usable range, then the supply step (each stage's
    # CPU on a meter of its own)
    def blocks_loops_jitter():
        with meas:
            blocks = fit.measure_all(ctx, sorted(set(codes.values()), key=lambda c: codes[16] != c))
            measure_ring.add_reach(ctx, ring, fit.vbp_push(blocks))
        loops = {n: fit.make_loop(ring, blocks, n, choice[n], codes[n]) for n in NS}
        lp = loops[16]
        v = fit.v_lock(ring, choice[16], 16)
        cf = model_loop.closed_form(lp, v)
        bd = ring["bands"][choice[16]]
        op = dict(band=choice[16], vctrl=v, vbp=float(np.interp(v, bd["vctrl"], bd["vbp"])),
                  vbn=float(np.interp(v, bd["vctrl"], bd["vbn"])), f0=16 * F_REF, ndiv=16, cpc=codes[16])
        jit_loop.update(blocks=blocks, loops=loops)
        with ngrun.Meter() as m:
            try:
                jit = noise.estimate(ctx, op, dict(fn_hz=cf["fn_hz"], zeta=cf["zeta"], ndiv=16, f_ref=F_REF,
                                                   i_cp1=cf["i_cp1"], i_cp2=cf["i_cp2"], k_v=cf["k_v"],
                                                   k_vbp=cf["k_vbp"], gm_b=lp.gm_b, c1=lp.c1, c2=lp.c2,
                                                   t_rst=lp.t_rst))
            except (ngrun.SimError, ValueError) as e:
                raise Stage("jitter: %s" % e)
        return jit, m.cpu

    def supply():
        with ngrun.Meter() as m:
            try:
                sp = measure_supply.push(ctx, b16, codes[16], v16)
            except (ngrun.SimError, ValueError) as e:
                raise Stage("supply step: %s" % e)
        return sp, m.cpu

    def far_end():
        try:
            return measure_ring.band_wide(ctx, ring, b16, lims)
        except (ngrun.SimError, ValueError) as e:
            raise Stage("band %d over the usable range: %s" % (b16, e))
    try:
        (jit, jit_cpu), (wide, (sp, sp_cpu)) = ngrun.side_by_side(blocks_loops_jitter,
                                                                  lambda: (far_end(), supply()))
    except Stage as e:
        fail(str(e))
    except (ngrun.SimError, ValueError, OSError) as e:
        fail(str(e))
    blocks, loops = jit_loop["blocks"], jit_loop["loops"]
    try:
        # the measured dicts, for the logic bench's plant (model/plant_table.py)
        plant.save_measured(os.path.join(os.path.dirname(ctx.workdir), "measured.json"), ring, blocks)
    except OSError as e:
        fail(str(e))
    figs["meas_cpu_min"] = meas.cpu / 60
    figs["vpre_v"] = ring["v_pre"]
    figs["dvbp_lo_v"], figs["dvbp_hi_v"] = ring["dvbp_window"]
    # loop dynamics at the locked point, closed form and the model's own step response (F7)
    for n in (8, 16):
        lp = loops[n]
        v = fit.v_lock(ring, choice[n], n)
        cf = model_loop.closed_form(lp, v)
        ci = model_loop.closed_form(lp, v, inject=True)
        sf = model_loop.step_fit(lp, v)
        figs.update({"band_n%d" % n: choice[n], "cpc_n%d" % n: codes[n],
                     "vlock_n%d_v" % n: v,
                     "fn_n%d_mhz" % n: cf["fn_hz"] / 1e6, "zeta_n%d" % n: cf["zeta"],
                     "fn_step_n%d_mhz" % n: sf["fn_hz"] / 1e6, "zeta_step_n%d" % n: sf["zeta"],
                     "fn_agree_n%d_pct" % n: 100 * abs(sf["fn_hz"] / cf["fn_hz"] - 1),
                     "zeta_agree_n%d_pct" % n: 100 * abs(sf["zeta"] / cf["zeta"] - 1),
                     "fn_inj_n%d_mhz" % n: ci["fn_hz"] / 1e6, "zeta_inj_n%d" % n: ci["zeta"],
                     "limit_sum_inj_n%d" % n: ci["limit_sum"]})
    # lock times at N = 16 from V_PRE after band search, worst of 16 phases
    fast = model_loop.lock_time(loops[16], ring["v_pre"], True, limit_s=LIMIT_S)
    plain = model_loop.lock_time(loops[16], ring["v_pre"], False, limit_s=LIMIT_S)
    for name, lt in (("lock_fast_us", fast), ("lock_plain_us", plain)):
        if lt["locked_all"]:
            figs[name] = lt["worst_s"] * 1e6
        else:
            print("note: %s not measured: %d of 16 phases did not lock within %.1f us"
                  % (name, sum(1 for x in lt["per_phase"] if not math.isfinite(x)), LIMIT_S * 1e6))
    # every N: band search, then acquisition with fast lock (the register default)
    unlocked, unlocked_plain = [], []
    refused = [n for n in NS if band_search.verdict(*band_search.search(ring["f_pre"], n)) == "calfail"]
    if refused:
        print("note: N whose band search fails calibration (CALFAIL, no start-up): %s" % refused)
    for n in NS:
        if n in refused:
            unlocked.append(n)
            unlocked_plain.append(n)
            continue
        for fl_en, out in ((True, unlocked), (False, unlocked_plain)):
            lt = fast if (n == 16 and fl_en) else plain if n == 16 else \
                model_loop.lock_time(loops[n], ring["v_pre"], fl_en, limit_s=LIMIT_S)
            if not (lt["locked_all"] and lt["matched_all"]) or lt["over_range"]:
                out.append(n)
    figs["unlocked_n"] = len(unlocked)
    figs["unlocked_plain_n"] = len(unlocked_plain)
    if unlocked:
        print("note: N that fail to lock (fast lock): %s" % unlocked)
    # what fast lock gains where it acts (K8): from the far end of the chosen band's usable VCTRL
    # range, and re-lock after a loss of lock (REF phase jumps), N = 16
    ring_w = dict(ring, bands={b16: wide}, f_max=max(ring["f_max"], float(wide["f"].max())))
    loop_w = fit.make_loop(ring_w, blocks, 16, b16, codes[16], v_op=v16)
    v_far = max((float(wide["vctrl"][0]), float(wide["vctrl"][-1])), key=lambda x: abs(x - v16))
    figs["vfar_n16_v"] = v_far
    figs["ffar_n16_ghz"] = loop_w.ring_f(v_far, 0.0) / 1e9
    for name, fl_en in (("lock_far_fast_us", True), ("lock_far_plain_us", False)):
        lt = model_loop.lock_time(loop_w, v_far, fl_en, limit_s=LIMIT_FAR_S)
        if lt["locked_all"]:
            figs[name] = lt["worst_s"] * 1e6
        else:
            print("note: %s not measured: %d of 16 phases did not lock within %.1f us"
                  % (name, sum(1 for x in lt["per_phase"] if not math.isfinite(x)), LIMIT_FAR_S * 1e6))
    for name, fl_en in (("relock_fast_us", True), ("relock_plain_us", False)):
        rl = model_loop.relock_time(loops[16], v16, fl_en, limit_s=LIMIT_S)
        if rl["relocked_all"]:
            figs[name] = rl["worst_s"] * 1e6
        else:
            print("note: %s not measured: %d REF phase jumps did not re-lock within %.1f us"
                  % (name, sum(1 for x in rl["per_jump"] if not math.isfinite(x)), LIMIT_S * 1e6))
        figs["relock_jumps_n"] = len(rl["jumps"])
    # a 10 mV VDD step (K2): the ring's pushing in the loop's own configuration, then the phase
    # error it causes in the closed loop
    figs["supply_push_pct"] = 100 * sp["peak"]
    figs["supply_push_settled_pct"] = 100 * sp["settled"]
    figs["supply_pre_drift_pct"] = 100 * sp["drift"]
    figs["supply_vctrl_move_mv"] = 1e3 * sp["vctrl_move"]
    dp = model_loop.disturbance_peak(loops[16], v16, sp["t"], sp["frac"] * 16 * F_REF)
    figs["supply_step_ps"] = dp["peak_s"] * 1e12
    figs["supply_cpu_min"] = sp_cpu / 60
    # jitter at 4 GHz (an estimate), by source
    figs["jitter_ps"] = jit["jitter_ps"]
    for src, ps in jit["by_source"].items():
        figs["jitter_%s_ps" % src] = ps
    figs["jitter_cpu_min"] = jit_cpu / 60
    print("note: %s" % jit.get("note", "jitter: reference taken noise-free"))
    with open(os.path.join(ctx.workdir, "phase_noise.csv"), "w") as fh:
        srcs = sorted(jit["l_dbc"])
        fh.write("f_hz," + ",".join(srcs) + "\n")
        for k, f in enumerate(jit["f"]):
            fh.write("%.6g,%s\n" % (f, ",".join("%.3f" % jit["l_dbc"][s][k] for s in srcs)))
    a = area.analog_area_um2(ctx.netlist, top_path=os.path.join(ROOT, "spice", "pll.sp"))
    figs["analog_area_um2"] = a["total"] if isinstance(a, dict) else a
    figs["cpu_min"] = ngrun.CPU[0] / 60
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    print_bench_time(start)


if __name__ == "__main__":
    main()

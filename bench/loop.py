#!/usr/bin/env python3
"""Loop bench: the whole transistor loop from a preset start, stopping at the lock flag."""
import math
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import deckparts  # noqa: E402
import ngrun  # noqa: E402
from bench_time import print_bench_time  # noqa: E402
from model import band_search, fit, measure_ring  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.ctx import Ctx  # noqa: E402

CELLS = ["pfd", "cp", "lf", "bias", "ring", "obuf", "div", "win", "ilock"]
F_REF = 250e6
T_REF = 1.0 / F_REF
STEPS_PER_CYCLE = 100         # trap, 100 steps a cycle of the output (at least the 50 asked);
MAX_STEP = 2.5e-12            # and never above 2.5 ps (notes/loop-timestep.md)
CYCLE_LIMIT = 80              # REF cycles at most (the cap below never exceeds it): about
                              # 30 CPU-min at 77..87 CPU-min a simulated us (sign-off run of
                              # 2026-12-21)
PRESET_CYCLES = 6             # PRESET held from power-up
T_EN = PRESET_CYCLES * T_REF + 60e-12   # PFD enable: 60 ps after a REF rising edge
T_REL = T_EN - 2e-9           # preset released half a cycle before


def fail(msg):
    print("loop bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def bits(value, width, prefix):
    return [("%s%d" % (prefix, i), (value >> i) & 1) for i in range(width)]


def write_deck(path, ctx, header, netlist, ndiv, band, cpc, vpre, cycles):
    f_out = ndiv * F_REF
    tmax = min(1.0 / (STEPS_PER_CYCLE * f_out), MAX_STEP)
    tstop = T_EN + cycles * T_REF
    pins = bits(ndiv, 5, "N") + bits(band, 3, "B") + bits(cpc, 6, "CPC")
    lines = [
        "* Godwit-clock loop bench: N = %d, corner %s, band %d, CPC = %d (written by bench/loop.py)"
        % (ndiv, ctx["corner"], band, cpc),
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "pll.sp"),
        ".option method=trap",
        "* power-up from 0 V (uic) but VCTRL, VBP and the ring's outputs; VDD ramps in 1 ns. The",
        "* dynamic logic has no DC operating point.",
        "Vdd VDD 0 pwl(0 0 1n {vdd})",
        "* REF: 250 MHz through a kit inverter pair, first rising edge at t = 0",
        "Vrefi REFI 0 pulse(0 {vdd} 0 20p 20p %.4g %.4g)" % (T_REF / 2 - 20e-12, T_REF),
        deckparts.buffer("xref", "REFI", "REF").rstrip(),
    ]
    for name, val in pins:
        lines.append("V%s %s 0 %s" % (name, name, "{vdd}" if val else "0"))
    lines += [
        "Vbias_en BIAS_EN 0 {vdd}",
        "Vpreset PRESET 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (T_REL, T_REL + 20e-12),
        "Vpfd_en PFD_EN 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (T_EN, T_EN + 20e-12),
        "xpll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 PRESET PFD_EN FL_EN"
        " BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD 0 pll",
        "Cload CKOUT 0 20f",
        deckparts.lock_detect().rstrip(),
        ".ic v(VCTRL)=%.4g v(VBP)=%.4g v(xpll.op)=0.6 v(xpll.on)=0.3" % (vpre, vpre),
        ".save v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(OUTL) v(FL_EN) v(LOCK) i(Vdd)",
        ".tran %.4g %.6g 0 %.4g uic" % (tmax, tstop, tmax),
        ".control",
        "stop when v(LOCK) > %.4g" % (ctx["vdd"] / 2),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata loop.dat v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) i(Vdd)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return tstop


def analyse(dat, vdd, ndiv, tstop, outdir):
    w = ngrun.wrdata(dat)
    t = w["time"]
    ref_e = ngrun.edges(t, w["v(ref)"], vdd / 2)
    fb_e = ngrun.edges(t, w["v(fb)"], vdd / 2)
    ref_e = ref_e[ref_e > T_EN]
    if len(ref_e) < deckparts.LOCK_COUNT + 2 or len(fb_e) < 4:
        fail("too few REF (%d) or FB (%d) edges" % (len(ref_e), len(fb_e)))
    errs = []
    for tr in ref_e:
        j = np.searchsorted(fb_e, tr)
        cands = [fb_e[k] for k in (j - 1, j) if 0 <= k < len(fb_e)]
        errs.append(min(cands, key=lambda x: abs(x - tr)) - tr)
    errs = np.array(errs)
    last = errs[-deckparts.LOCK_COUNT:]
    figs = {"phase_err_ps": float(np.max(np.abs(last)) * 1e12)}
    t_win0, t_end = ref_e[-deckparts.LOCK_COUNT - 1], t[-1]
    sel = t >= t_win0
    figs["vctrl_final_v"] = float(np.mean(w["v(vctrl)"][sel]))
    figs["vbp_final_v"] = float(np.mean(w["v(vbp)"][sel]))
    t_lock = ngrun.first_above(t, w["v(lock)"], vdd / 2)
    t_cut = ngrun.first_above(t, vdd - w["v(fl_en)"], vdd / 2)
    if t_lock is not None:
        figs["lock_us"] = (t_lock - T_EN) * 1e6
    if t_cut is not None:
        figs["cut_us"] = (t_cut - T_EN) * 1e6
    ck_e = ngrun.edges(t, w["v(ckout)"], vdd / 2)
    ck_w = ck_e[ck_e >= t_win0]
    if len(ck_w) > 16:
        k = np.arange(len(ck_w))
        slope, icpt = np.polyfit(k, ck_w, 1)
        figs["f_out_ghz"] = 1e-9 / slope
        if ndiv == 16:
            # spur: CKOUT's time-interval error at f_REF taken as phase modulation
            tie = ck_w - (icpt + slope * k)
            x1 = 2.0 / len(tie) * np.sum(tie * np.exp(-2j * np.pi * F_REF * ck_w))
            figs["spur_dbc"] = 20 * np.log10(max(2 * np.pi * abs(x1) / slope, 1e-12) / 2)
    if ndiv == 16:
        idd = -w["i(vdd)"]
        figs["power_mw"] = float(np.sum(0.5 * (idd[sel][1:] + idd[sel][:-1]) * np.diff(t[sel]))
                                 / (t_end - t_win0) * vdd * 1e3)
    vc_at = np.interp(ref_e, t, w["v(vctrl)"])
    with open(os.path.join(outdir, "lock_cycles.csv"), "w") as fh:
        fh.write("t_us,phase_err_ps,vctrl_v\n")
        for tr, e, v in zip(ref_e, errs, vc_at):
            fh.write("%.6f,%.3f,%.5f\n" % (tr * 1e6, e * 1e12, v))
    figs["ran_us"] = float(t_end * 1e6)
    figs["stopped_at_limit"] = int(t_end >= tstop * 0.999)
    return figs


def choose(ndiv):
    """Band search's stand-in on this corner's ring, CPC from the register defaults, and the run's
    length from the model's lock time on this corner's blocks (+ 32 cycles + 20 %)."""
    ctx = Ctx.from_env("meas")
    k_dac, h = band_search.register_defaults()
    ring = measure_ring.measure(ctx, lambda fp: [band_search.search(fp, ndiv)[0]])
    band = band_search.search(ring["f_pre"], ndiv)[0]
    cpc = band_search.cpc(k_dac, h, band, ndiv)
    if not 1 <= cpc <= 63:
        fail("CPC %d out of the 6-bit range for N = %d, band %d" % (cpc, ndiv, band))
    blocks = fit.measure_all(ctx, [cpc])
    measure_ring.add_reach(ctx, ring, fit.vbp_push(blocks))
    lt = model_loop.lock_time(fit.make_loop(ring, blocks, ndiv, band, cpc), ring["v_pre"], True)
    if not lt["locked_all"]:
        fail("the model does not lock from V_PRE at every phase: no run length")
    cycles = min(int(math.ceil(1.2 * (lt["worst_s"] / T_REF + deckparts.LOCK_COUNT))), CYCLE_LIMIT)
    return ctx, band, cpc, ring, lt["worst_s"], cycles


def main():
    outdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not outdir or not header or not netlist:
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "16")))
    if ndiv not in (8, 16):
        fail("N = %d is not a divide ratio of this bench (8 or 16)" % ndiv)
    start = time.time()
    try:
        ctx, band, cpc, ring, t_model, cycles = choose(ndiv)
    except (ngrun.SimError, ValueError) as e:
        fail(str(e))
    meas_cpu = ngrun.CPU[0]
    deck = os.path.join(outdir, "loop.sp")
    tstop = write_deck(deck, dict(corner=ctx.corner, vdd=ctx.vdd), header, netlist, ndiv, band, cpc,
                       ring["v_pre"], cycles)
    dat = os.path.join(outdir, "loop.dat")
    if os.path.exists(dat):
        os.remove(dat)
    with open(os.path.join(outdir, "loop.log"), "w") as log:
        t_cpu = os.times()
        rc = subprocess.call(["ngspice", "-b", deck], cwd=outdir, stdout=log, stderr=subprocess.STDOUT)
        t_cpu = (os.times().children_user - t_cpu.children_user
                 + os.times().children_system - t_cpu.children_system)
    text = open(os.path.join(outdir, "loop.log"), errors="replace").read()
    bad = ngrun.failed(text, rc)
    if bad or not os.path.exists(dat):
        fail("ngspice: %s; see %s/loop.log" % (bad or "no data", outdir))
    figs = analyse(dat, ctx.vdd, ndiv, tstop, outdir)
    print("band = %d" % band)
    print("cpc = %d" % cpc)
    print("vpre_v = %.4f" % ring["v_pre"])
    print("fpre_ghz = %.4f" % (ring["f_pre"][band] / 1e9))
    print("model_lock_us = %.4f" % (t_model * 1e6))
    print("cycle_cap = %d" % cycles)
    for name, val in figs.items():
        print("%s = %.6g" % (name, val))
    if "lock_us" not in figs:
        print("note: the lock flag never rose in %d REF cycles; lock_us not measured" % cycles)
    print("meas_cpu_min = %.2f" % (meas_cpu / 60))
    print("cpu_min_per_us = %.2f" % (t_cpu / 60.0 / figs["ran_us"]))
    print_bench_time(start)


if __name__ == "__main__":
    main()

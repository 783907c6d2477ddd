#!/usr/bin/env python3
"""Settle bench: the loop at one corner, ring and divider fitted from this corner's measurement."""
import math
import re
import os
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

F_REF = 250e6
T_REF = 1.0 / F_REF
PRESET_CYCLES = 3            # PRESET held from power-up (C1 starts at V_PRE; the bias starts)
T_EN = PRESET_CYCLES * T_REF + 60e-12   # PFD enable: 60 ps after a REF rising edge
T_REL = T_EN - 2e-9          # preset released half a cycle before
MAX_STEP = 2.5e-12           # trap; 5 ps stopped at the injection cut, 10 and 20 ps at REF's first
                             # falling edge (notes/settle-timestep.md)
STEP_PS = 40e-12             # the phase step after lock
HELD = 32                    # REF cycles simulated after the lock flag: the settled window
AFTER_STEP = 30              # REF cycles simulated after the step (settled by 16 at every corner)
EDGE_K = 64                  # stand-in FB edge: tanh(64 sin): about 20 ps at 250 MHz
FIT_DEG = 3                  # f, VBP level against VBN: cubic over the five levels (7.7 % off in
                             # band 0 at tt with a quadratic)


def fail(msg):
    print("settle bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def bits(value, width, prefix):
    return [("%s%d" % (prefix, i), (value >> i) & 1) for i in range(width)]


# ---- ring and divider stand-in, fitted ----------------------------------------------------------
def poly(c, x):
    """Horner form of numpy.polyfit coefficients c in the expression x."""
    s = "%.10g" % c[0]
    for a in c[1:]:
        s = "(%s)*%s+%.10g" % (s, x, a)
    return s


def ring_expr(bd, window):
    """f(VBP, VBN) of one band, as measured: f = F(vbn) - K(vbn) (VBP - P(vbn)), VBP's excursion
    held to window and f to the measured ends (behavioural; the transistor ring turns over)."""
    vbn0 = float(np.mean(bd["vbn"]))
    x = "(v(VBN)-%.6f)" % vbn0
    cf = np.polyfit(bd["vbn"] - vbn0, bd["f"] / 1e9, FIT_DEG)
    cp = np.polyfit(bd["vbn"] - vbn0, bd["vbp"], FIT_DEG)
    ck = np.polyfit(bd["vbn"] - vbn0, bd["k_vbp"] / 1e9, 1)
    dv = "min(max(v(VBP)-(%s),%.4f),%.4f)" % (poly(cp, x), window[0], window[1])
    f = "(%s)-(%s)*%s" % (poly(cf, x), poly(ck, x), dv)
    fmin, fmax = float(bd["f"].min()) / 1e9, float(bd["f"].max()) / 1e9
    fit_err = np.max(np.abs(np.polyval(cf, bd["vbn"] - vbn0) * 1e9 - bd["f"]) / bd["f"])
    return "min(max(%s,%.5f),%.5f)" % (f, fmin, fmax), fit_err


def settle_deck(ctx, ndiv, band, cpc, fexpr, cin, ics, tstop, step):
    """The settling run; it goes on HELD cycles after the lock flag (or stops at tstop). With step,
    REF's edges then move step later (MARK) and the run goes on for AFTER_STEP cycles."""
    pins = bits(ndiv, 5, "N") + bits(band, 3, "B") + bits(cpc, 6, "CPC")
    d = ["* Godwit-clock settle bench: settling run, N = %d, corner %s, band %d, CPC = %d"
         " (written by bench/settle.py)" % (ndiv, ctx.corner, band, cpc), ctx.incl().rstrip(),
         ".option method=trap",
         "* supply on, bias, pumps, injection and filter at their preset operating point (.ic)",
         "Vdd VDD 0 {vdd}",
         "* REF's ideal edges (10 ps) into a kit buffer; with a step they move when MARK rises, while",
         "* REF is low (an alter of a pulse source between stop and resume stopped the run)",
         "Brefi REFI 0 v = {vdd}/2*(1+tanh(64*sin(6.283185307*%.6g*(time-%.4g*v(%s)/{vdd}))))"
         % (F_REF, step, "MARK" if step else "LOCK"),
         deckparts.buffer("xref", "REFI", "REF").rstrip()]
    for name, val in pins:
        d.append("V%s %s 0 %s" % (name, name, "{vdd}" if val else "0"))
    d += ["Vbias_en BIAS_EN 0 {vdd}",
          "Vpreset PRESET 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (T_REL, T_REL + 20e-12),
          "Vpfd_en PFD_EN 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (T_EN, T_EN + 20e-12),
          "* the loop's transistor blocks, wired as in spice/pll.sp",
          "xpfd  REF FB PFD_EN UP UPB DN DNB VDD 0 pfd",
          "xcp   UP UPB DN DNB CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 VBN VCTRL VBP VDD 0 cp",
          "xlf   VCTRL VBP PRESET VDD 0 lf",
          "xbias VCTRL BIAS_EN VBP VBN VDD 0 bias",
          "xwin  REF UP DN PFD_EN INW OUTL SPU SPD VDD 0 win",
          "xil   SPU SPD FL_EN VBP VBN VCTRL VDD 0 ilock"]
    for n in ("UP", "UPB", "DN", "DNB", "VBN", "VCTRL", "VBP", "FB", "SPU", "SPD"):
        d.append("Cw_%s %s 0 {cwire}" % (n.lower(), n))
    d += ["* ring and divider stand-in: FB phase (FB cycles) on Cph, the ring's gate load on VBP, VBN",
          "Cr_vbp VBP 0 %.4g" % cin[0], "Cr_vbn VBN 0 %.4g" % cin[1],
          "Bph 0 PH i = 1e-9*(%s)*1e9/%d" % (fexpr, ndiv),
          "Cph PH 0 1n",
          "Bfb FBS 0 v = {vdd}/2*(1+tanh(%d*sin(6.283185307*v(PH))))" % EDGE_K,
          "* series resistor: the buffer's gate current through Bfb alone stopped a run (bfb#branch)",
          "Rfb FBS FBI 200",
          deckparts.buffer("xfb", "FBI", "FB").rstrip(),
          deckparts.lock_detect(done_after=(HELD + (AFTER_STEP if step else 0)) * T_REF,
                                mark_after=HELD * T_REF if step else None).rstrip(),
          ".ic v(PH)=0"] + [".ic " + " ".join("v(%s)=%.6g" % kv for kv in sorted(ics.items())[k:k + 6])
                             for k in range(0, len(ics), 6)] + [
          ".save v(REF) v(FB) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) v(PH) v(DONE)%s"
          % (" v(MARK)" if step else ""),
          ".tran %.4g %.6g 0 %.4g uic" % (MAX_STEP, tstop, MAX_STEP),
          ".control", "stop when v(DONE) > %.4g" % (ctx.vdd / 2), "run",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          "wrdata settle.dat v(REF) v(FB) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK)%s" % (" v(MARK)" if step else ""),
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def phase_errors(w, vdd, t_from):
    """(REF rising edges after t_from, FB edge nearest each minus the REF edge)."""
    t = w["time"]
    ref = ngrun.edges(t, w["v(ref)"], vdd / 2)
    fb = ngrun.edges(t, w["v(fb)"], vdd / 2)
    ref = ref[ref > t_from]
    if len(ref) < 4 or len(fb) < 4:
        fail("too few REF (%d) or FB (%d) edges" % (len(ref), len(fb)))
    err = []
    for tr in ref:
        j = np.searchsorted(fb, tr)
        c = [fb[k] for k in (j - 1, j) if 0 <= k < len(fb)]
        err.append(min(c, key=lambda x: abs(x - tr)) - tr)
    return ref, np.array(err)


def settling_run(ctx, ndiv, band, cpc, ring, max_cycles, step):
    bd = ring["bands"][band]
    fexpr, fit_err = ring_expr(bd, ring["dvbp_window"])
    cin = measure_ring.ring_cin(ctx, band, bd["vbp"][2], bd["vbn"][2])
    tstop = T_EN + (max_cycles + HELD + (AFTER_STEP if step else 0)) * T_REF
    ics = idle_state(ctx, ring["v_pre"], cpc, prefix="")
    deck = settle_deck(ctx, ndiv, band, cpc, fexpr, cin, ics, tstop, step)
    ctx.run("settle", deck)
    w = ctx.data("settle")
    t = w["time"]
    ref, err = phase_errors(w, ctx.vdd, T_EN)
    t_lock = ngrun.first_above(t, w["v(lock)"], ctx.vdd / 2)
    t_cut = ngrun.first_above(t, ctx.vdd - w["v(fl_en)"], ctx.vdd / 2)
    k_lock = None if t_lock is None else int(np.searchsorted(ref, t_lock))
    t_mark = ngrun.first_above(t, w["v(mark)"], ctx.vdd / 2) if "v(mark)" in w else None
    k_step = None if t_mark is None else int(np.searchsorted(ref, t_mark))
    # the last 32 cycles before the step, or of the run
    end = k_step if k_step is not None else len(ref)
    before = err[max(0, end - deckparts.LOCK_COUNT):end]
    e_rest = float(np.mean(err[max(0, end - 8):end]))     # the loop's static offset at rest
    return dict(fit_err_pct=100 * fit_err, cin=cin, ref=ref, err=err, k_lock=k_lock, k_step=k_step,
                phase_err_ps=float(np.max(np.abs(before)) * 1e12), e_rest=e_rest,
                lock_us=None if t_lock is None else (t_lock - T_EN) * 1e6,
                cut_us=None if t_cut is None else (t_cut - T_EN) * 1e6,
                vctrl=np.interp(ref, t, w["v(vctrl)"]), vbp=np.interp(ref, t, w["v(vbp)"]),
                t=t, w=w, workdir=ctx.workdir)


# ---- the whole transistor deck, started in lock --------------------------------------------------
WD_STEP = 2.5e-12            # as the loop bench (notes/loop-timestep.md)
WD_REF_EDGE = 30e-12         # REF source edges into the kit buffer (20 ps: Newton failures at ff)
WD_RETRY = 2                 # a run stopped by "timestep too small" reruns at half the step, once
                             # (ff: REF buffer's node at a REF fall, notes/settle-ff-ref-edge.md)
WD_CYCLES = 10               # REF cycles a run (A4)
HOLD_NS = 8e-9               # start-up pass: VCTRL held, the ring starts, the pumps settle
TRIM_NS = 4.5e-9             # a free-running pass from the settled state: at least one FB edge
TRIM_TOL = 5e-4              # start frequency trimmed to 0.05 %
TRIM_PASSES = 4
STOP_GAP = 10e-9             # a ring period beyond this is a stopped ring (0.1 GHz, as kick_runs)


def whole_deck(ctx, name, ndiv, band, cpc, tstop, start, ref_edges=(), t_en=None, fl_en=False,
               tsave=0.0, step=WD_STEP):
    """spice/pll.sp, PRESET off, REF held low until its first placed edge, the PFD enabled at
    t_en (never when None). start: ('hold', VCTRL, VBP) powers up with VCTRL held by the bench,
    or ('state', {node: V}) starts from a settled state (every node's voltage). ('hold', VCTRL,
    {node: V}) powers up with VCTRL held by the bench and those nodes started there."""
    pins = bits(ndiv, 5, "N") + bits(band, 3, "B") + bits(cpc, 6, "CPC")
    d = ["* Godwit-clock settle bench: %s, whole transistor loop started in lock, N = %d, corner %s,"
         " band %d, CPC = %d (written by bench/settle.py)" % (name, ndiv, ctx.corner, band, cpc),
         ctx.incl().rstrip(), ".include %s" % os.path.join(ROOT, "spice", "pll.sp"),
         ".option method=trap"]
    if ref_edges:
        pts = ["0 0"]
        for t0 in ref_edges:
            pts.append("%.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0" % (t0, t0 + WD_REF_EDGE, t0 + T_REF / 2,
                                                            t0 + T_REF / 2 + WD_REF_EDGE))
        d.append("Vrefi REFI 0 pwl(%s)" % " ".join(pts))
    else:
        d.append("Vrefi REFI 0 0")
    d.append(deckparts.buffer("xref", "REFI", "REF").rstrip())
    for nm, val in pins:
        d.append("V%s %s 0 %s" % (nm, nm, "{vdd}" if val else "0"))
    d += ["Vbias_en BIAS_EN 0 {vdd}", "Vpreset PRESET 0 0",
          "Vfl_en FL_EN 0 %s" % ("{vdd}" if fl_en else "0"),
          "Vpfd_en PFD_EN 0 %s" % ("0" if t_en is None else
                                    "pwl(0 0 %.6g 0 %.6g {vdd})" % (t_en, t_en + 20e-12)),
          "xpll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 PRESET PFD_EN FL_EN"
          " BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD 0 pll",
          "Cload CKOUT 0 20f"]
    if start[0] == "hold":
        d += ["Vdd VDD 0 {vdd}",
              "* VCTRL held at the locked level by the bench while everything settles",
              "Bhold VCTRL 0 i = 5m*(v(VCTRL)-%.6g)" % start[1],
              ".ic v(xpll.op)=0.6 v(xpll.on)=0.3"]
        items = sorted(start[2].items())
        for k in range(0, len(items), 6):
            d.append(".ic " + " ".join("v(%s)=%.6g" % kv for kv in items[k:k + 6]))
        d += [
              ".save all",
              ".tran %.4g %.6g %.6g %.4g uic" % (step, tstop, tsave, step),
              ".control", "run", "set filetype=ascii", "write %s.raw" % name, ".endc", ".end"]
        return "\n".join(d) + "\n"
    d.append("Vdd VDD 0 {vdd}")
    items = sorted(start[1].items())
    for k in range(0, len(items), 6):
        d.append(".ic " + " ".join("v(%s)=%.7g" % kv for kv in items[k:k + 6]))
    d += [".save v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) i(Vdd)",
          ".tran %.4g %.6g 0 %.4g uic" % (step, tstop, step),
          ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          "wrdata %s.dat v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) i(Vdd)" % name, ".endc", ".end"]
    return "\n".join(d) + "\n"


def wd_run(ctx, name, deck_at, tend):
    """A whole-deck run at WD_STEP; stopped early, again at WD_STEP / WD_RETRY (said so)."""
    try:
        return ctx.run(name, deck_at(WD_STEP), tend=tend)
    except ngrun.SimError as e:
        if "stopped at" not in str(e):
            raise
        print("note: %s; rerun at %.3g ps a step" % (e, 1e12 * WD_STEP / WD_RETRY), flush=True)
        return ctx.run(name, deck_at(WD_STEP / WD_RETRY), tend=tend)


def read_state(path):
    """Every node voltage at the last point of an ascii raw file (device-internal nodes left out)."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nv = int([l for l in lines if l.startswith("No. Variables:")][-1].split(":")[1])
        iv = max(i for i, l in enumerate(lines) if l.startswith("Variables:"))
        ival = max(i for i, l in enumerate(lines) if l.startswith("Values:"))
    except (ValueError, IndexError):
        fail("%s is not an ascii raw file" % path)
    names = [lines[iv + 1 + k].split() for k in range(nv)]
    vals = [l.split()[-1] for l in lines[ival + 1:] if l.strip()]
    last = [float(x) for x in vals[-nv:]]
    state = {}
    for (idx, nm, typ), v in zip(names, last):
        if typ == "voltage" and "#" not in nm and nm.lower() != "0":
            state[nm.lower().replace("v(", "").replace(")", "")] = v
    if "vctrl" not in state or "xpll.op" not in state:
        fail("%s holds no VCTRL or ring node" % path)
    return state


def idle_state(ctx, vctrl, cpc, prefix="xpll."):
    """Every node of bias, cp, ilock and lf with VCTRL held and the pumps idle (.op), named as in
    the loop (prefix: 'xpll.' for spice/pll.sp, '' for the settle deck). The pumps' replica loops
    charge their dummy nodes (200 fF, 1 pF) from a few uA: from 0 V they took over 100 ns."""
    pins = "".join("Vc%d c%d 0 %s\n" % (i, i, "{vdd}" if (cpc >> i) & 1 else "0") for i in range(6))
    d = ("* bias, pumps, injection and filter idle at VCTRL %.5f\n" % vctrl + ctx.incl() +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vctrl 0 %.5f\nVup up 0 0\nVupb upb 0 {vdd}\n" % vctrl +
         "Vdn dn 0 0\nVdnb dnb 0 {vdd}\nVspu spu 0 0\nVspd spd 0 0\nVfl fl 0 {vdd}\nVpr pr 0 0\n" + pins +
         "xbias vctrl en vbp vbn vdd 0 bias\n"
         "xcp up upb dn dnb c0 c1 c2 c3 c4 c5 vbn vctrl vbp vdd 0 cp\n"
         "xil spu spd fl vbp vbn vctrl vdd 0 ilock\nxlf vctrl vbp pr vdd 0 lf\n"
         ".nodeset v(xbias.x)=%.4f v(vbp)=%.4f v(xbias.y)=0.3 v(xcp.vr1)=%.4f v(xcp.vr2)=%.4f\n"
         % (vctrl, vctrl, vctrl, vctrl) +
         ".option rshunt=1e9 itl1=500 noopiter\n.control\nop\nprint all\n.endc\n.end\n")
    log = ctx.run("idle_state", d)
    nodes = {}
    for k, v in re.findall(r"^(v?\(?[a-z][a-z0-9_.]*\)?)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        k = k.replace("v(", "").replace(")", "")
        if k.split(".")[0] in ("xbias", "xcp", "xil", "xlf"):
            nodes[prefix + k] = float(v)
        elif k in ("vbp", "vbn"):
            nodes[k if (k == "vbp" or not prefix) else prefix + k] = float(v)
    if "vbp" not in nodes or prefix + "xcp.vr2" not in nodes:
        raise ngrun.SimError("idle_state: no operating point in the log")
    nodes["vctrl"] = vctrl
    # uic takes a capacitor's start from the node ICs alone: VDD too (Cc1 and Cc2 hang on it)
    nodes["vdd"] = ctx.vdd
    return nodes


def settle_state(ctx, ndiv, band, cpc, vctrl, vbp):
    """The deck powered up with VCTRL held (the bias and the pumps' VBP low-passes started at
    their operating point), its last point as the start of every run."""
    name = "hold"
    ics = idle_state(ctx, vctrl, cpc)
    wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, HOLD_NS, ("hold", vctrl, ics),
                                            tsave=HOLD_NS - 20e-12, step=st), HOLD_NS)
    return read_state(os.path.join(ctx.workdir, name + ".raw"))


def free_run(ctx, name, ndiv, band, cpc, state):
    """From state with the PFD off: CKOUT's frequency over the pass, and FB's edges."""
    wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, TRIM_NS, ("state", state),
                                            step=st), TRIM_NS)
    w = ctx.data(name)
    t = w["time"]
    ck = ngrun.edges(t, w["v(ckout)"], ctx.vdd / 2)
    ck = ck[ck > 0.5e-9]
    if len(ck) < 3:
        fail("%s: CKOUT has %d edges" % (name, len(ck)))
    f = (len(ck) - 1) / (ck[-1] - ck[0])
    return f, ngrun.edges(t, w["v(fb)"], ctx.vdd / 2)


def trim(ctx, ndiv, band, cpc, state, k_v):
    """VCTRL's start level for a free-running frequency within TRIM_TOL of N f_REF (secant)."""
    target = ndiv * F_REF
    hist = []
    st = dict(state)
    for k in range(TRIM_PASSES):
        f, fb = free_run(ctx, "trim%d" % k, ndiv, band, cpc, st)
        hist.append((st["vctrl"], f))
        if abs(f / target - 1) < TRIM_TOL:
            return st, f, fb, hist
        if len(hist) >= 2 and hist[-1][1] != hist[-2][1]:
            slope = (hist[-1][1] - hist[-2][1]) / (hist[-1][0] - hist[-2][0])
        else:
            slope = -k_v
        st["vctrl"] = st["vctrl"] + (target - f) / slope
    fail("start frequency not trimmed to %.2g %% in %d passes: %s" % (
        100 * TRIM_TOL, TRIM_PASSES, ", ".join("%.4f V %.5f GHz" % (v, f / 1e9) for v, f in hist)))


def ref_delay(ctx, ndiv, band, cpc, state):
    """REF's source edge to the PFD's REF input (the kit buffer's delay): one edge, PFD off."""
    t1 = 1e-9
    name = "ref_delay"
    wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, t1 + 0.3e-9, ("state", state),
                                            [t1], None, False, step=st), t1 + 0.3e-9)
    w = ctx.data(name)
    e = ngrun.edges(w["time"], w["v(ref)"], ctx.vdd / 2)
    e = e[e > t1]
    if not len(e):
        fail("ref_delay: no REF edge at the PFD")
    return float(e[0] - t1)


def locked_run(ctx, name, ndiv, band, cpc, state, fb_free, e0, fl_en, d_ref):
    """Ten REF cycles, the first REF edge at the PFD e0 before the FB edge (e = t_FB - t_REF):
    the source leads by d_ref, the REF buffer's delay."""
    fb = fb_free[fb_free > abs(e0) + d_ref + 0.6e-9]
    if not len(fb):
        fail("%s: no FB edge in the free-running pass to place REF on" % name)
    t1 = fb[0] - e0 - d_ref
    edges = [t1 + k * T_REF for k in range(WD_CYCLES + 1)]
    t_en = min(t1, fb[0]) - 0.5e-9
    tstop = t1 + WD_CYCLES * T_REF + 0.3e-9
    wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, tstop, ("state", state), edges,
                                            t_en, fl_en, step=st), tstop)
    w = ctx.data(name)
    t = w["time"]
    ref, err = phase_errors(w, ctx.vdd, t_en)
    ref, err = ref[:WD_CYCLES], err[:WD_CYCLES]
    fbe = ngrun.edges(t, w["v(fb)"], ctx.vdd / 2)
    ck = ngrun.edges(t, w["v(ckout)"], ctx.vdd / 2)
    fbw = fbe[fbe >= t_en]
    counts = [int(np.sum((ck >= a) & (ck < b))) for a, b in zip(fbw[:-1], fbw[1:])]
    gaps = np.diff(ck[ck >= t_en])
    return dict(ref=ref, err=err, vctrl=np.interp(ref, t, w["v(vctrl)"]), counts=counts,
                miscounts=sum(1 for c in counts if c != ndiv),
                stopped=int(len(gaps) == 0 or gaps.max() > STOP_GAP or ck[-1] < t[-1] - STOP_GAP),
                ck=ck, t=t, w=w, t1=t1)


def wrong_sign(a, b, floor=5e-12, v_floor=20e-6):
    """Cycles where the VCTRL difference of two runs moves the way that grows their phase-error
    difference (the difference cancels the shared start transient; A4). Judged where the error
    difference is over floor and VCTRL's difference moved by more than v_floor (about 6 ps of
    main-pump charge at tt): below that the sampled VCTRL's ripple decides the sign."""
    d = a["err"] - b["err"]
    dv = a["vctrl"] - b["vctrl"]
    n = 0
    for k in range(len(d) - 1):
        # FB later in a (d > 0): more UP in a, so a's VCTRL falls against b's
        step = dv[k + 1] - dv[k]
        if abs(d[k]) > floor and abs(step) > v_floor and np.sign(step) == np.sign(d[k]):
            n += 1
    return n


def spur_power(ctx, r, ndiv):
    """Reference spur of CKOUT and supply power over the last eight REF cycles."""
    t, w = r["t"], r["w"]
    t0 = r["ref"][-8] if len(r["ref"]) >= 8 else r["ref"][0]
    ck = r["ck"][r["ck"] >= t0]
    k = np.arange(len(ck))
    slope, icpt = np.polyfit(k, ck, 1)
    tie = ck - (icpt + slope * k)
    x1 = 2.0 / len(tie) * np.sum(tie * np.exp(-2j * np.pi * F_REF * ck))
    spur = 20 * np.log10(max(2 * np.pi * abs(x1) / slope, 1e-12) / 2)
    sel = t >= t0
    idd = -w["i(vdd)"][sel]
    ts = t[sel]
    p = float(np.sum(0.5 * (idd[1:] + idd[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]) * ctx.vdd)
    return spur, p * 1e3, 1e-9 / slope


def model_compare_step(loop, s, ndiv):
    """The model from the transistor run's state at the first stepped REF edge: 2 % settling time
    and overshoot of both (model.loop.settle_metrics on each sequence). The transistor loop sits
    at a static offset before the step (leakage on VCTRL, PFD and pump skews) that the model has
    no term for, so the model starts at the transistor's error less that offset, the same 40 ps
    from its own rest (notes/settle-model-offset.md), and is compared shifted by it."""
    k = s["k_step"]                     # first stepped REF edge
    e_stat = float(np.mean(s["err"][max(0, k - 8):k]))
    err_tr = s["err"][k:]
    t_tr = s["ref"][k:] - s["ref"][k]
    run = model_loop.simulate(loop, float(s["vctrl"][k]), float(err_tr[0]) - e_stat, len(err_tr),
                              fl_en=False, f0=ndiv * F_REF)
    err_md = run.err + e_stat
    m_tr = model_loop.settle_metrics(err_tr, t_tr, -STEP_PS)
    m_md = model_loop.settle_metrics(err_md, run.t_ref - run.t_ref[0], -STEP_PS)
    with open(os.path.join(s["workdir"], "step_runs.csv"), "w") as fh:
        fh.write("cycle,err_tr_ps,err_model_ps\n")
        for j, (a, b) in enumerate(zip(err_tr, err_md)):
            fh.write("%d,%.3f,%.3f\n" % (j, a * 1e12, b * 1e12))
    return m_tr, m_md, e_stat


def main():
    start = time.time()
    ctx = Ctx.from_env("meas")
    ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "16")))
    if not 8 <= ndiv <= 16:
        fail("N = %d outside 8..16" % ndiv)
    try:
        k_dac, h = band_search.register_defaults()
    except (OSError, ValueError) as e:
        fail(str(e))
    figs = {}
    try:
        # this corner's ring; band search's stand-in chooses from it (R4)
        ring = measure_ring.measure(ctx, lambda fp: [band_search.search(fp, ndiv)[0]])
        band, counts = band_search.search(ring["f_pre"], ndiv)
        cpc = band_search.cpc(k_dac, h, band, ndiv)
        if not 1 <= cpc <= 63:
            fail("CPC %d outside the 6-bit range (N = %d, band %d)" % (cpc, ndiv, band))
        blocks = fit.measure_all(ctx, [cpc])
        measure_ring.add_reach(ctx, ring, fit.vbp_push(blocks))
        loop = fit.make_loop(ring, blocks, ndiv, band, cpc)
    except (ngrun.SimError, ValueError) as e:
        fail(str(e))
    bd = ring["bands"][band]
    figs.update(band=band, cpc=cpc, vpre_v=ring["v_pre"], fpre_ghz=ring["f_pre"][band] / 1e9,
                kv_ghz_per_v=bd["k_v_pre"] / 1e9, kvbp_ghz_per_v=bd["k_vbp_pre"] / 1e9,
                dvbp_lo_v=ring["dvbp_window"][0], dvbp_hi_v=ring["dvbp_window"][1],
                meas_cpu_min=ngrun.CPU[0] / 60)
    # the settling run's length: the model's lock time + 32 cycles + 20 %
    lt = model_loop.lock_time(loop, ring["v_pre"], True)
    cap = int(math.ceil(1.2 * (lt["worst_s"] / T_REF + deckparts.LOCK_COUNT)))
    if not lt["locked_all"]:
        fail("the model does not lock from V_PRE at every phase: no run length")
    figs.update(model_lock_us=lt["worst_s"] * 1e6, settle_cycle_cap=cap)
    shown = set()
    show(figs, shown)
    try:
        s = settling_run(ctx, ndiv, band, cpc, ring, cap, STEP_PS if ndiv == 16 else 0.0)
    except ngrun.SimError as e:
        fail(str(e))
    figs.update(phase_err_ps=s["phase_err_ps"], fit_err_pct=s["fit_err_pct"],
                settle_cpu_min=ngrun.CPU[0] / 60 - figs["meas_cpu_min"])
    for k in ("lock_us", "cut_us"):
        if s[k] is not None:
            figs[k] = s[k]
    if s["k_lock"] is None:
        print("note: the settling run's lock flag never rose in %d REF cycles" % cap)
    elif ndiv == 16 and s["k_step"] is None:
        print("note: the settling run ended before its phase step")
    elif ndiv == 16:
        m_tr, m_md, e_stat = model_compare_step(loop, s, ndiv)
        figs.update(static_offset_ps=e_stat * 1e12, settle_tr_ns=m_tr["settle_s"] * 1e9, settle_model_ns=m_md["settle_s"] * 1e9,
                    overshoot_tr_pct=m_tr["overshoot_pct"], overshoot_model_pct=m_md["overshoot_pct"],
                    settle_err_pct=100 * abs(m_md["settle_s"] - m_tr["settle_s"]) / m_tr["settle_s"],
                    overshoot_err_pct=100 * abs(m_md["overshoot_pct"] - m_tr["overshoot_pct"])
                    / max(abs(m_tr["overshoot_pct"]), 1e-9))
    show(figs, shown)
    # ---- whole transistor deck, started where the settling run locked
    cpu0 = ngrun.CPU[0]
    try:
        whole_deck_runs(ctx, ndiv, band, cpc, bd, loop, s, figs, shown)
    except ngrun.SimError as e:
        figs["whole_deck_cpu_min"] = (ngrun.CPU[0] - cpu0) / 60
        show(figs, shown)
        fail("whole transistor deck: %s" % e)
    figs["whole_deck_cpu_min"] = (ngrun.CPU[0] - cpu0) / 60
    show(figs, shown)
    print_bench_time(start)


def show(figs, shown):
    """Figures not printed yet, as they come (a later run that stops keeps the earlier ones)."""
    for k, v in figs.items():
        if k not in shown:
            print("%s = %.6g" % (k, v), flush=True)
            shown.add(k)


def whole_deck_runs(ctx, ndiv, band, cpc, bd, loop, s, figs, shown):
    """Hold, trim and the ten-cycle runs; figures into figs."""
    k1 = s["k_step"] if s["k_step"] is not None else len(s["ref"])
    v_lock = float(np.mean(s["vctrl"][max(0, k1 - 8):k1]))
    vbp_lock = float(np.mean(s["vbp"][max(0, k1 - 8):k1]))
    state = settle_state(ctx, ndiv, band, cpc, v_lock, vbp_lock)
    state, f_free, fb_free, hist = trim(ctx, ndiv, band, cpc, state, bd["k_v_pre"])
    v0 = state["vctrl"]
    figs.update(trim_passes=len(hist), start_f_err_pct=100 * (f_free / (ndiv * F_REF) - 1),
                vctrl_lock_v=v_lock)
    show(figs, shown)
    # offsets from the loop's rest: the settling run's static offset (same pfd, cp, bias, ilock, lf)
    d_ref = ref_delay(ctx, ndiv, band, cpc, state)
    figs.update(ref_delay_ps=d_ref * 1e12, e_rest_ps=s["e_rest"] * 1e12)
    runs = {}
    plan = [(+30e-12, False), (-30e-12, False)]
    if ndiv == 16:
        plan = [(0.0, False)] + plan + [(+1e-9, True), (-1e-9, True)]
    for e0, inj in plan:
        name = "wd_%+dps" % round(e0 * 1e12)
        runs[e0] = locked_run(ctx, name, ndiv, band, cpc, state, fb_free, s["e_rest"] + e0, inj, d_ref)
        if e0 == 0.0:
            spur, pw, per = spur_power(ctx, runs[0.0], ndiv)
            figs.update(spur_dbc=spur, power_mw=pw, f_locked_ghz=per)
            show(figs, shown)
    wrong = {}
    wrong["miscounts"] = sum(r["miscounts"] for r in runs.values())
    wrong["stops"] = sum(r["stopped"] for r in runs.values())
    wrong["wrong_sign_30ps"] = wrong_sign(runs[+30e-12], runs[-30e-12])
    if ndiv == 16:
        wrong["wrong_sign_1ns"] = wrong_sign(runs[+1e-9], runs[-1e-9])
    for k, v in wrong.items():
        figs["tr_" + k] = v
    figs["tr_wrong"] = sum(wrong.values())
    if ndiv == 16:
        d_tr = runs[+30e-12]["err"] - runs[-30e-12]["err"]
        # the model from each run's first error (the REF buffer's delay shifts both alike)
        mp = model_loop.simulate(loop, v0, float(runs[+30e-12]["err"][0]), WD_CYCLES, fl_en=False, f0=f_free)
        mm = model_loop.simulate(loop, v0, float(runs[-30e-12]["err"][0]), WD_CYCLES, fl_en=False, f0=f_free)
        d_md = (mp.err - mm.err)[:len(d_tr)]
        figs["tr_agree_pct"] = float(100 * np.max(np.abs(d_tr[:len(d_md)] - d_md)) / np.max(np.abs(d_tr)))
        with open(os.path.join(ctx.workdir, "short_runs.csv"), "w") as fh:
            fh.write("cycle,d_tr_ps,d_model_ps\n")
            for k in range(len(d_md)):
                fh.write("%d,%.3f,%.3f\n" % (k, d_tr[k] * 1e12, d_md[k] * 1e12))


if __name__ == "__main__":
    main()

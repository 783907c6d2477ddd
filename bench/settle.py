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
# The logic starts at band search's end with the model's band (model/band_search.py; the logic
# bench checks the RTL's choice equals it). From power-on the RTL releases PRESET 1.82..1.88 us in
# (the RTL alone, FB at the tt presets, every N); this deck from power-on at tt, N = 8, the ring
# stand-in switched by band, chose the model's band 2 and released PRESET at 1.856 us after 34.1
# CPU-min at 2.5 ps (1.25 ps at N = 16 doubles it): some 100 CPU-min a corner more, against 42 for
# the whole bench in S5 (scratch runs, tt, 2026-12-21).
T_HOLD = 2.5 * T_REF         # the logic's start state held past its reset's release (REF edge 1)
T_EN_GUESS = 10 * T_REF + 0.1e-9   # the logic's PFD enable or later, from which the run's length
                                   # counts: after its first CPC pass PRESET falls at 36 ns and
                                   # PFD_EN rises at 40 ns (tt)
MAX_STEP = 2.4e-12           # trap; 5 ps stopped at the injection cut, 10 and 20 ps at REF's first
                             # falling edge (notes/settle-timestep.md)
STEP_FINE = 1.2e-12          # with the phase step: at 2.5 ps the pump's charge near zero error
                             # wanders by ~1 ps of phase, over the 2 % band (notes/settle-fine-step.md)
# Neither step divides the logic's 50 ps clock to output: at 2.5 and 1.25 ps a run of full steps
# landed 1e-22 s short of a logic output's instant and stopped there ("timestep too small";
# notes/settle-logic-output-stop.md).
STEP_PS = 40e-12             # the phase step after lock
HELD = 32                    # REF cycles simulated after the lock flag: the settled window
AFTER_STEP = 26              # REF cycles simulated after the step: the slowest 2 % settling in S4
                             # (18 cycles, ss) and the 8 whose mean is the final value (K7)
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


def ring_fit(bd, window):
    """f(VBP, VBN) of one band, as measured: f = F(vbn) - K(vbn) (VBP - P(vbn)), VBP's excursion
    held to window and f to the measured ends. Returns the fit's terms and its largest error."""
    vbn0 = float(np.mean(bd["vbn"]))
    cf = np.polyfit(bd["vbn"] - vbn0, bd["f"] / 1e9, FIT_DEG)
    cp = np.polyfit(bd["vbn"] - vbn0, bd["vbp"], FIT_DEG)
    ck = np.polyfit(bd["vbn"] - vbn0, bd["k_vbp"] / 1e9, 1)
    fit_err = np.max(np.abs(np.polyval(cf, bd["vbn"] - vbn0) * 1e9 - bd["f"]) / bd["f"])
    return dict(vbn0=vbn0, cf=cf, cp=cp, ck=ck, window=window, fmin=float(bd["f"].min()) / 1e9,
                fmax=float(bd["f"].max()) / 1e9), fit_err


def ring_expr(rf):
    """The fit as a B-source expression in GHz (behavioural; the transistor ring turns over)."""
    x = "(v(VBN)-%.6f)" % rf["vbn0"]
    dv = "min(max(v(VBP)-(%s),%.4f),%.4f)" % (poly(rf["cp"], x), rf["window"][0], rf["window"][1])
    f = "(%s)-(%s)*%s" % (poly(rf["cf"], x), poly(rf["ck"], x), dv)
    return "min(max(%s,%.5f),%.5f)" % (f, rf["fmin"], rf["fmax"])


def ring_f(rf, vbp, vbn):
    """The fit's frequency (Hz) at steady VBP and VBN: the same terms as ring_expr."""
    x = vbn - rf["vbn0"]
    dv = min(max(vbp - np.polyval(rf["cp"], x), rf["window"][0]), rf["window"][1])
    f = np.polyval(rf["cf"], x) - np.polyval(rf["ck"], x) * dv
    return 1e9 * min(max(f, rf["fmin"]), rf["fmax"])


def settle_deck(ctx, ndiv, band, cpc, fexpr, cin, ics, tstop, step, vvp):
    """The settling run; it goes on HELD cycles after the lock flag (or stops at tstop). With step,
    REF's edges then move step later (MARK) and the run goes on for AFTER_STEP cycles. The logic's
    RTL (vvp) runs the loop from band search's end with band loaded."""
    d = ["* Godwit-clock settle bench: settling run, N = %d, corner %s, band %d loaded into the"
         " logic, CPC = %d (written by bench/settle.py)" % (ndiv, ctx.corner, band, cpc),
         ctx.incl().rstrip(),
         ".option method=trap",
         "* supply on, bias, pumps, injection and filter at their preset operating point (.ic)",
         "Vdd VDD 0 {vdd}",
         "* REF's ideal edges (10 ps) into a kit buffer; with a step they move when MARK rises, while",
         "* REF is low (an alter of a pulse source between stop and resume stopped the run)",
         "Brefi REFI 0 v = {vdd}/2*(1+tanh(64*sin(6.283185307*%.6g*(time-%.4g*v(%s)/{vdd}))))"
         % (F_REF, step, "MARK" if step else "LOCK"),
         deckparts.buffer("xref", "REFI", "REF").rstrip(),
         "* N, band, CPC, PRESET, PFD_EN, FL_EN, BIAS_EN and LOCK from the logic, started as band",
         "* search leaves it (bench/ctrl_deck.sv, START = 1); N and band reach no block here",
         deckparts.ctrl(os.path.basename(vvp)).rstrip()]
    d += ["* the loop's transistor blocks, wired as in spice/pll.sp",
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
          "* MARK 3/4 of a REF cycle past HELD: the logic's flag rises just after a REF rising edge,",
          "* and REF's edges move in the middle of REF's low half (REFI flat there)",
          deckparts.timers(done_after=(HELD + (AFTER_STEP if step else 0)) * T_REF,
                           mark_after=(HELD + 0.75) * T_REF if step else None).rstrip(),
          ".ic v(PH)=0"] + [".ic " + " ".join("v(%s)=%.6g" % kv for kv in sorted(ics.items())[k:k + 6])
                             for k in range(0, len(ics), 6)] + [
          ".save v(REF) v(FB) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) v(PFD_EN) v(PH) v(DONE)%s"
          % (" v(MARK)" if step else ""),
          ".tran %.4g %.6g 0 %.4g uic" % ((STEP_FINE if step else MAX_STEP), tstop,
                                          (STEP_FINE if step else MAX_STEP)),
          ".control", "stop when v(DONE) > %.4g" % (ctx.vdd / 2), "run",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          "wrdata settle.dat v(REF) v(FB) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) v(PFD_EN)%s"
          % (" v(MARK)" if step else ""),
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def phase_errors(w, vdd, t_from, least=4):
    """(REF rising edges after t_from, FB edge nearest each minus the REF edge)."""
    t = w["time"]
    ref = ngrun.edges(t, w["v(ref)"], vdd / 2)
    fb = ngrun.edges(t, w["v(fb)"], vdd / 2)
    ref = ref[ref > t_from]
    if len(ref) < least or len(fb) < least:
        fail("too few REF (%d) or FB (%d) edges" % (len(ref), len(fb)))
    return ref, ngrun.nearest_errors(ref, fb)


def settling_run(ctx, ndiv, band, cpc, ring, max_cycles, step):
    bd = ring["bands"][band]
    rf, fit_err = ring_fit(bd, ring["dvbp_window"])
    fexpr = ring_expr(rf)
    cin = measure_ring.ring_cin(ctx, band, bd["vbp"][2], bd["vbn"][2])
    tstop = T_EN_GUESS + (max_cycles + HELD + (AFTER_STEP if step else 0)) * T_REF
    ics = idle_state(ctx, ring["v_pre"], cpc, prefix="")
    try:
        vvp = deckparts.ctrl_compile(ctx.workdir, 1, ndiv, band, cpc, T_HOLD)
    except deckparts.CtrlError as e:
        fail(str(e))
    log = ctx.run("settle", settle_deck(ctx, ndiv, band, cpc, fexpr, cin, ics, tstop, step, vvp))
    try:
        rtl = deckparts.ctrl_check(log, ndiv, band)
    except deckparts.CtrlError as e:
        fail(str(e))
    w = ctx.data("settle")
    t = w["time"]
    t_en = ngrun.first_above(t, w["v(pfd_en)"], ctx.vdd / 2)
    if t_en is None:
        fail("the settling run: the logic never enabled the PFD")
    if rtl["cpc"] != cpc:
        fail("the settling run: the logic set CPC %d, band search's table gives %d for band %d, N = %d"
             " (the model and the whole-deck runs use the table's)" % (rtl["cpc"], cpc, band, ndiv))
    ref, err = phase_errors(w, ctx.vdd, t_en)
    t_lock = ngrun.first_above(t, w["v(lock)"], ctx.vdd / 2)
    # FL_EN rises with the PFD's enable and falls at the cut
    t_arm = ngrun.first_above(t, w["v(fl_en)"], ctx.vdd / 2)
    t_cut = None if t_arm is None else ngrun.first_above(t[t > t_arm], ctx.vdd - w["v(fl_en)"][t > t_arm],
                                                        ctx.vdd / 2)
    k_lock = None if t_lock is None else int(np.searchsorted(ref, t_lock))
    t_mark = ngrun.first_above(t, w["v(mark)"], ctx.vdd / 2) if "v(mark)" in w else None
    k_step = None if t_mark is None else int(np.searchsorted(ref, t_mark))
    # the last 32 cycles before the step, or of the run
    end = k_step if k_step is not None else len(ref)
    before = err[max(0, end - deckparts.LOCK_COUNT):end]
    e_rest = float(np.mean(err[max(0, end - 8):end]))     # the loop's static offset at rest
    return dict(fit_err_pct=100 * fit_err, cin=cin, ref=ref, err=err, k_lock=k_lock, k_step=k_step,
                phase_err_ps=float(np.max(np.abs(before)) * 1e12), e_rest=e_rest,
                lock_us=None if t_lock is None else (t_lock - t_en) * 1e6,
                cut_us=None if t_cut is None else (t_cut - t_en) * 1e6, cpc_rtl=rtl["cpc"],
                vctrl=np.interp(ref, t, w["v(vctrl)"]), vbp=np.interp(ref, t, w["v(vbp)"]),
                t=t, w=w, workdir=ctx.workdir, ring_fit=rf)


# ---- the whole transistor deck, started in lock --------------------------------------------------
WD_STEP = 2.5e-12            # as the loop bench (notes/loop-timestep.md)
WD_STEP_FF = 1.25e-12        # ff: at 2.5 ps a run now and then stopped at a ring or buffer edge
                             # (Newton from too far; notes/settle-ff-ref-edge.md)
WD_REF_EDGE = 30e-12         # REF source edges into the kit buffer (20 ps: Newton failures at ff)
WD_CYCLES = 10               # REF cycles of the offset runs (A4)
SPUR_CYCLES = 9              # the run at rest: its first cycle, then the eight the spur is read on
SPUR_MORE = 4                # run on by this many cycles while the drift is over its bound
SPUR_MAX = 33                # at most this many cycles, else the bench fails
SPUR_READ = 8                # the spur and the drift over the last 8 REF cycles
SPUR_DRIFT_MAX = 0.2e-12     # the phase error's spread over them: a seventh of the ripple at the
                             # row's limit (-35 dBc at 4 GHz is 1.41 ps of CKOUT's time error at
                             # f_REF); off its rest the pumps' kick, and so the spur, moves with it
KICK_CYCLES = 3              # REF cycles of the +-1 ns runs: the kick, two corrections, and 10 ns
                             # after the kick, as a stopped ring is judged (STOP_GAP) (K7)
HOLD_NS = 8e-9               # start-up pass: VCTRL held, the ring starts, the pumps settle
HOLD_REF = (0.5e-9, 1.0e-9)  # one REF pulse in the hold: the REF buffer's delay
HOLD_F_FROM = 4.5e-9         # the hold's frequency from CKOUT's edges after this
HOLD_START = 2.5e-9          # the hold serves as a start after REF's pulse and the ring's start-up
TRIM_NS = 5.8e-9             # a pass with the PFD off: an FB edge 1.63 ns in or later (+1 ns run)
TRIM_F_FROM = 1e-9           # its frequency after this
TRIM_TOL = 5e-5              # start frequency trimmed to 0.005 % (N = 16): 0.2 ps of phase a REF
                             # cycle (0.05 % was 2 ps)
TRIM_PASSES = 4
PLATE_DIP = 0.02             # a ring node this far below ground: a floating capacitor plate
EN_LEAD = 0.5e-9             # PFD enabled before the first REF or FB edge
START_LEAD = 0.1e-9          # a run starts this far before the PFD's enable
STOP_GAP = 10e-9             # a ring period beyond this is a stopped ring (0.1 GHz, as kick_runs)
RELAXED = ".option reltol=5e-3 vntol=1e-4"
CHECK_NS = 1.5e-9            # accuracy check: the start pass's last 1.5 ns again from its state,
CHECK_TOL = 0.5e-12          # relaxed; CKOUT and FB edges within 0.5 ps (1 % of the +-30 ps
                             # runs' 60 ps difference), else the defaults stay
TAIL_NS = 0.15e-9            # a ten-cycle run past its tenth REF cycle: the FB edge closing it
KICK_TAIL_NS = 0.3e-9         # the +-1 ns runs: as before


def whole_deck(ctx, name, ndiv, band, cpc, tstop, ics, ref_pulses=(), t_en=None, fl_en=False,
               step=WD_STEP, hold_v=None, full=False, relaxed=False, uic=False):
    """spice/pll.sp, PRESET off, started from ics, REF low but for ref_pulses (rise, fall), the
    PFD enabled at t_en (never when None), FL_EN raised with it when fl_en. hold_v: VCTRL held
    there by the bench. full: every node saved (binary raw, a start for later runs). Without uic
    the ics hold every node in an operating point that settles the devices' internal nodes: with
    uic these started at 0 V and moved the ring's edges by 5..8 ps over the first 2 ns."""
    pins = bits(ndiv, 5, "N") + bits(band, 3, "B") + bits(cpc, 6, "CPC")
    d = ["* Godwit-clock settle bench: %s, whole transistor loop, N = %d, corner %s, band %d,"
         " CPC = %d (written by bench/settle.py)" % (name, ndiv, ctx.corner, band, cpc),
         ctx.incl().rstrip(), ".include %s" % os.path.join(ROOT, "spice", "pll.sp"),
         ".option method=trap"]
    if relaxed:
        d.append(RELAXED)
    if ref_pulses:
        pts = ["0 0"]
        for a, b in ref_pulses:
            pts.append("%.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0" % (a, a + WD_REF_EDGE, b, b + WD_REF_EDGE))
        d.append("Vrefi REFI 0 pwl(%s)" % " ".join(pts))
    else:
        d.append("Vrefi REFI 0 0")
    d.append(deckparts.buffer("xref", "REFI", "REF").rstrip())
    for nm, val in pins:
        d.append("V%s %s 0 %s" % (nm, nm, "{vdd}" if val else "0"))
    en = "0" if t_en is None else "{vdd}" if t_en < 0 else "pwl(0 0 %.6g 0 %.6g {vdd})" % (t_en, t_en + 20e-12)
    d += ["Vdd VDD 0 {vdd}", "Vbias_en BIAS_EN 0 {vdd}", "Vpreset PRESET 0 0",
          "* FL_EN armed with the PFD's enable, as the start-up sequence arms it (K5)",
          "Vfl_en FL_EN 0 %s" % (en if fl_en else "0"),
          "Vpfd_en PFD_EN 0 %s" % en,
          "xpll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 PRESET PFD_EN FL_EN"
          " BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD 0 pll",
          "Cload CKOUT 0 20f"]
    if hold_v is not None:
        d += ["* VCTRL held at the locked level by the bench", "Bhold VCTRL 0 i = 5m*(v(VCTRL)-%.6g)" % hold_v]
    items = sorted(ics.items())
    for k in range(0, len(items), 6):
        d.append(".ic " + " ".join("v(%s)=%.7g" % kv for kv in items[k:k + 6]))
    tran = ".tran %.4g %.6g 0 %.4g%s" % (step, tstop, step, " uic" if uic else "")
    if full:
        d += [".save all", tran,
              ".control", "run", "write %s.raw" % name, ".endc", ".end"]
    else:
        d += [".save v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) i(Vdd)", tran,
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata %s.dat v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) i(Vdd)" % name, ".endc", ".end"]
    return "\n".join(d) + "\n"


WD_SIM = [0.0]               # simulated time of the whole-deck runs


def wd_run(ctx, name, deck_at, tend):
    """A whole-deck run at WD_STEP; one that stops or fails raises (no rerun). Each run's
    simulated time goes to the bench's log."""
    sim0, it0 = ngrun.SIM[0], ngrun.ITER[0]
    try:
        return ctx.run(name, deck_at(WD_STEP_FF if ctx.corner == "ff" else WD_STEP), tend=tend)
    finally:
        WD_SIM[0] += ngrun.SIM[0] - sim0
        print("note: whole-deck run %s: %.2f ns simulated, %d Newton iterations"
              % (name, 1e9 * (ngrun.SIM[0] - sim0), ngrun.ITER[0] - it0), flush=True)


def read_raw(path):
    """Names, types and points (points x variables) of a binary raw file of real data."""
    with open(path, "rb") as fh:
        blob = fh.read()
    k = blob.find(b"Binary:\n")
    if k < 0:
        raise ngrun.SimError("%s is not a binary raw file" % path)
    head = blob[:k].decode("latin-1").splitlines()
    try:
        nv = int([l for l in head if l.startswith("No. Variables:")][-1].split(":")[1])
        np_ = int([l for l in head if l.startswith("No. Points:")][-1].split(":")[1])
        iv = head.index("Variables:")
    except (ValueError, IndexError):
        raise ngrun.SimError("%s: no variable list" % path)
    var = [head[iv + 1 + j].split() for j in range(nv)]
    data = np.frombuffer(blob, dtype="<f8", offset=k + 8)
    if data.size < nv * np_:
        raise ngrun.SimError("%s holds %d of %d points" % (path, data.size // nv, np_))
    data = data[:nv * np_].reshape(np_, nv)
    names = [v[1].lower().replace("v(", "").replace(")", "") for v in var]
    return names, [v[2] for v in var], data


def start_pass(ctx, name, ndiv, band, cpc, ics, tstop, hold_v=None, ref_pulses=(), t_min=0.0,
               uic=False, f_from=None):
    """A pass with the PFD off that later runs start from (at t_min or later): every node saved;
    FB, CKOUT and REF edges; its frequency over CKOUT's edges after f_from (t_min if None)."""
    def deck(st, relaxed=False, ics_=ics, tstop_=tstop, nm=name, pulses=ref_pulses, full=True, uic_=uic):
        return whole_deck(ctx, nm, ndiv, band, cpc, tstop_, ics_, pulses, None, False, st,
                          hold_v=hold_v, full=full, relaxed=relaxed, uic=uic_)
    wd_run(ctx, name, deck, tstop)
    path = os.path.join(ctx.workdir, name + ".raw")
    names, types, data = read_raw(path)
    os.remove(path)                      # tens of MB; its deck and log stay
    col = {n: j for j, n in enumerate(names)}
    for n in ("time", "fb", "ckout", "ref", "vctrl"):
        if n not in col:
            fail("%s: no vector %s in its raw file" % (name, n))
    t = data[:, col["time"]]
    if t[-1] < 0.999 * tstop:
        fail("%s ended at %.4g s of %.4g s" % (name, t[-1], tstop))
    ck = ngrun.edges(t, data[:, col["ckout"]], ctx.vdd / 2)
    sel = ck[ck > (t_min if f_from is None else f_from)]
    if len(sel) < 3:
        fail("%s: CKOUT has %d edges in the frequency's window" % (name, len(sel)))
    keep = [j for j, (n, ty) in enumerate(zip(names, types))
            if ty == "voltage" and "#" not in n and n != "0"]
    return dict(name=name, t=t, data=data[:, keep], nodes=[names[j] for j in keep], t_min=t_min,
                fb=ngrun.edges(t, data[:, col["fb"]], ctx.vdd / 2), ck=ck,
                ref=ngrun.edges(t, data[:, col["ref"]], ctx.vdd / 2),
                f=(len(sel) - 1) / (sel[-1] - sel[0]), deck=deck, tstop=tstop)


def state_at(src, ts):
    """Every node voltage of a start pass at ts (linear between its points)."""
    t = src["t"]
    j = int(np.clip(np.searchsorted(t, ts), 1, len(t) - 1))
    a = (ts - t[j - 1]) / (t[j] - t[j - 1])
    row = src["data"][j - 1] * (1 - a) + src["data"][j] * a
    state = dict(zip(src["nodes"], (float(x) for x in row)))
    if "vctrl" not in state or "xpll.op" not in state:
        fail("%s holds no VCTRL or ring node" % src["name"])
    return state


def lead_of(e0, d_ref):
    """How far before its first FB edge a run starts: the PFD enabled EN_LEAD before the first
    REF or FB edge at the PFD, START_LEAD into the run."""
    return START_LEAD + EN_LEAD + max(0.0, e0 + d_ref)


def start_at(src, lead):
    """The latest point of a start pass, at t_min or later, from which the next FB edge is lead
    away: (state, FB edges from there), or None."""
    fb = src["fb"][src["fb"] - lead >= src["t_min"]]
    if not len(fb):
        return None
    ts = float(fb[-1] - lead)
    return state_at(src, ts), src["fb"][src["fb"] > ts] - ts


def idle_state(ctx, vctrl, cpc, prefix="xpll."):
    """Every node of bias, cp, ilock and lf with VCTRL held, the pumps idle and FL_EN low (.op),
    named as in the loop (prefix: 'xpll.' for spice/pll.sp, '' for the settle deck). The pumps'
    replica loops charge their dummy nodes (200 fF, 1 pF) from a few uA: from 0 V they took over
    100 ns."""
    pins = "".join("Vc%d c%d 0 %s\n" % (i, i, "{vdd}" if (cpc >> i) & 1 else "0") for i in range(6))
    d = ("* bias, pumps, injection and filter idle at VCTRL %.5f\n" % vctrl + ctx.incl() +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vctrl 0 %.5f\nVup up 0 0\nVupb upb 0 {vdd}\n" % vctrl +
         "Vdn dn 0 0\nVdnb dnb 0 {vdd}\nVspu spu 0 0\nVspd spd 0 0\nVfl fl 0 0\nVpr pr 0 0\n" + pins +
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


def hold_pass(ctx, ndiv, band, cpc, vctrl):
    """The deck powered up with VCTRL held (bias, pumps, injection and filter started at their
    operating point, FL_EN low), one REF pulse for the REF buffer's delay: its frequency, and the
    start of the runs at N = 8 and of the trim passes."""
    ics = idle_state(ctx, vctrl, cpc)
    ics.update({"xpll.op": 0.6, "xpll.on": 0.3})
    src = start_pass(ctx, "hold", ndiv, band, cpc, ics, HOLD_NS, hold_v=vctrl, ref_pulses=[HOLD_REF],
                     t_min=HOLD_START, uic=True)
    ref = src["ref"][src["ref"] > HOLD_REF[0]]
    if not len(ref):
        fail("hold: no REF edge at the PFD")
    src["f"] = float((lambda c: (len(c) - 1) / (c[-1] - c[0]))(src["ck"][src["ck"] > HOLD_F_FROM]))
    return src, float(ref[0] - HOLD_REF[0])


def settled(st, op_from, op_to):
    """A state moved to another held VCTRL: every node of bias, cp, ilock and lf (VBN, the pumps'
    and injection's 20 ns low-passes of VBP, the replica loops' nodes) shifted by the change of
    their operating point, so the pass starts at rest there."""
    st = dict(st)
    for n, v in op_to.items():
        if n in st and n in op_from and n != "vdd":
            st[n] += v - op_from[n]
    return st


def plates_lifted(src, st, last=1e-9):
    """A ring node that dips more than PLATE_DIP below ground over a pass's last ns is the bottom
    plate of a band capacitor that is off: it floats behind its switch, which conducts at every
    low peak and pumps the plate up over microseconds, moving the ring's frequency meanwhile
    (notes/jitter-isf-floating-plates.md). It starts where it ends, its lowest point at 0 V."""
    st = dict(st)
    sel = src["t"] >= src["t"][-1] - last
    for j, n in enumerate(src["nodes"]):
        if n.startswith("xpll.xring.") and n in st:
            lo = float(np.min(src["data"][sel, j]))
            if lo < -PLATE_DIP:
                st[n] -= lo
    return st


def trim(ctx, ndiv, band, cpc, hold, v_hold, k_v):
    """Passes with VCTRL held, each from the last one's end moved to its VCTRL at rest (settled),
    until the frequency is within TRIM_TOL of N f_REF: the first step takes K_V at V_PRE, the
    later ones the slope from the hold to the first pass. The last pass ends at rest at the
    trimmed VCTRL."""
    target = ndiv * F_REF
    st = plates_lifted(hold, state_at(hold, hold["t"][-1]))
    op = idle_state(ctx, v_hold, cpc)
    hist = [(v_hold, hold["f"])]
    slope = -abs(k_v)
    for k in range(TRIM_PASSES):
        if k == 1 and abs(hist[1][0] - hist[0][0]) > 1e-4:
            # the hold to the first pass, the widest step: a secant over the later, closer passes
            # read 0.2 MHz of settling as slope (ss: -6.9 GHz/V against -12.9)
            slope = (hist[1][1] - hist[0][1]) / (hist[1][0] - hist[0][0])
        v = hist[-1][0] + (target - hist[-1][1]) / slope
        op_v = idle_state(ctx, v, cpc)
        src = start_pass(ctx, "trim%d" % k, ndiv, band, cpc, settled(st, op, op_v), TRIM_NS, hold_v=v,
                         t_min=0.0, f_from=TRIM_F_FROM)
        hist.append((v, src["f"]))
        print("note: trim%d: VCTRL %.6f V, %.6f GHz (the hold: %.6f V, %.6f GHz)"
              % (k, v, src["f"] / 1e9, hist[0][0], hist[0][1] / 1e9), flush=True)
        if abs(src["f"] / target - 1) < TRIM_TOL:
            return src, hist
        st, op = state_at(src, src["t"][-1]), op_v
    fail("start frequency not trimmed to %.2g %% in %d passes: %s" % (
        100 * TRIM_TOL, TRIM_PASSES, ", ".join("%.6f V %.6f GHz" % (v, f / 1e9) for v, f in hist)))


def check_relaxed(ctx, src):
    """The start pass's last CHECK_NS again from its state there, with RELAXED: the largest move
    of a CKOUT or FB edge (s), or None when the run stopped or an edge went missing."""
    tc = src["tstop"] - CHECK_NS
    name = "check_relaxed"
    try:
        wd_run(ctx, name, lambda st: src["deck"](st, relaxed=True, ics_=state_at(src, tc), tstop_=CHECK_NS,
                                                 nm=name, pulses=(), full=False, uic_=False), CHECK_NS)
    except ngrun.SimError as e:
        print("note: the relaxed options' check did not run through (%s)" % e, flush=True)
        return None
    w = ctx.data(name)
    worst = 0.0
    for n, ref in (("v(ckout)", src["ck"]), ("v(fb)", src["fb"])):
        a = ngrun.edges(w["time"], w[n], ctx.vdd / 2) + tc
        a = a[(a > tc + 0.1e-9) & (a < src["tstop"] - 0.05e-9)]
        b = ref[(ref > tc + 0.1e-9) & (ref < src["tstop"] - 0.05e-9)]
        if len(a) != len(b):
            print("note: the relaxed options' check: %s has %d edges against %d" % (n, len(a), len(b)))
            return None
        if len(a):
            worst = max(worst, float(np.max(np.abs(a - b))))
    return worst


def locked_run(ctx, name, ndiv, band, cpc, start, e0, d_ref, fl_en=False, cycles=WD_CYCLES, relaxed=False):
    """cycles REF cycles from a start (state, FB edges from it), the first REF edge at the PFD
    e0 before the FB edge (e = t_FB - t_REF): the source leads by d_ref, the REF buffer's delay."""
    state, fb_free = start
    fb = fb_free[fb_free > lead_of(e0, d_ref) - 1e-12]
    if not len(fb):
        fail("%s: no FB edge in the start pass to place REF on" % name)
    t1 = fb[0] - e0 - d_ref
    pulses = [(t1 + k * T_REF, t1 + (k + 0.5) * T_REF) for k in range(cycles + 1)]
    t_en = min(t1, fb[0]) - EN_LEAD
    tstop = t1 + cycles * T_REF + (TAIL_NS if cycles == WD_CYCLES else KICK_TAIL_NS)
    wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, tstop, state, pulses, t_en,
                                            fl_en, st, relaxed=relaxed), tstop)
    r = judged(ctx, ctx.data(name), t_en, ndiv, cycles)
    r["t1"] = t1
    return r


def judged(ctx, w, t_en, ndiv, cycles):
    """Phase errors of the first cycles REF edges after t_en, VCTRL there, FB periods that are not
    N CKOUT periods, and whether the ring stopped."""
    t = w["time"]
    ref, err = phase_errors(w, ctx.vdd, t_en, least=min(4, cycles))
    ref, err = ref[:cycles], err[:cycles]
    fbe = ngrun.edges(t, w["v(fb)"], ctx.vdd / 2)
    ck = ngrun.edges(t, w["v(ckout)"], ctx.vdd / 2)
    fbw = fbe[fbe >= t_en]
    counts = [int(np.sum((ck >= a) & (ck < b))) for a, b in zip(fbw[:-1], fbw[1:])]
    gaps = np.diff(ck[ck >= t_en])
    return dict(ref=ref, err=err, vctrl=np.interp(ref, t, w["v(vctrl)"]), counts=counts,
                miscounts=sum(1 for c in counts if c != ndiv),
                stopped=int(len(gaps) == 0 or gaps.max() > STOP_GAP or ck[-1] < t[-1] - STOP_GAP),
                ck=ck, t=t, w=w)


LOCK_DV = 1e-3               # the stand-in's slope over 1 mV of VCTRL
SEAM_NS = 3e-9               # a run at rest ends this far past a REF source edge: REF low, the PFD
                             # idle; the next part starts there from every node


def lock_shift(ctx, rf, v_lock, cpc, ndiv):
    """VCTRL in lock less VCTRL free running at N f_REF, in the settling run's ring stand-in: in
    lock VBP's mean under the pumps' pulses runs the ring faster than at VBP's idle level (0.1..0.2
    mV of VCTRL at tt, ss and ff, notes/settle-spur-at-rest.md). The stand-in at the idle
    operating point of VCTRL and of VCTRL + LOCK_DV; in lock it averages N f_REF at v_lock."""
    f = [ring_f(rf, op["vbp"], op["vbn"])
         for op in (idle_state(ctx, v, cpc, prefix="") for v in (v_lock, v_lock + LOCK_DV))]
    return (f[0] - ndiv * F_REF) / ((f[1] - f[0]) / LOCK_DV)


def rest_run(ctx, ndiv, band, cpc, start, e0, d_ref, v_free, shift):
    """The run the spur is read from: SPUR_CYCLES REF cycles from the settled start, the first REF
    edge e0 before the FB edge, then on by SPUR_MORE cycles at a time, each part from the last
    one's end, until the phase error over the last SPUR_READ cycles spreads less than
    SPUR_DRIFT_MAX; the bench fails past SPUR_MAX cycles. Returns judged()'s dict, the spur, the
    power, the locked frequency and the drift. The start, free running at VCTRL v_free, is moved
    to v_free + shift at rest (settled): the loop's level in lock."""
    state, fb_free = start
    state = settled(state, idle_state(ctx, v_free, cpc), idle_state(ctx, v_free + shift, cpc))
    fb = fb_free[fb_free > lead_of(e0, d_ref) - 1e-12]
    if not len(fb):
        fail("wd_+0ps: no FB edge in the start pass to place REF on")
    t1 = fb[0] - e0 - d_ref
    t_en = min(t1, fb[0]) - EN_LEAD
    n, t0, part, w = SPUR_CYCLES, 0.0, 0, None
    while True:
        name = "wd_+0ps" if part == 0 else "wd_+0ps_on%d" % part
        first = 0 if part == 0 else n - SPUR_MORE + 1
        pulses = [(t1 + k * T_REF - t0, t1 + (k + 0.5) * T_REF - t0) for k in range(first, n + 1)]
        tstop = t1 + n * T_REF + SEAM_NS - t0
        wd_run(ctx, name, lambda st: whole_deck(ctx, name, ndiv, band, cpc, tstop, state, pulses,
                                                t_en if part == 0 else -1.0, False, st, full=True),
               tstop)
        seg = raw_vectors(ctx, name, tstop)
        state = seg.pop("state")
        if w is None:
            w = seg
        else:
            keep = seg["time"] > 0
            w = {k: np.concatenate([w[k], seg[k][keep] + (t0 if k == "time" else 0.0)]) for k in w}
        t0 += tstop
        r = judged(ctx, w, t_en, ndiv, n + 1)
        if len(r["ref"]) < n + 1:
            fail("%s: %d REF edges at the PFD, %d expected" % (name, len(r["ref"]), n + 1))
        drift = float(np.ptp(r["err"][n - SPUR_READ:n + 1]))
        print("note: run at rest, %d cycles: phase error over the last %d %.3f..%.3f ps, drift %.3f ps"
              " (bound %.3f), spur there %.2f dBc" % (
                  n, SPUR_READ, 1e12 * np.min(r["err"][n - SPUR_READ:n + 1]),
                  1e12 * np.max(r["err"][n - SPUR_READ:n + 1]), 1e12 * drift, 1e12 * SPUR_DRIFT_MAX,
                  spur_power(ctx, r, r["ref"][n - SPUR_READ])[0]), flush=True)
        if drift <= SPUR_DRIFT_MAX:
            break
        if n + SPUR_MORE > SPUR_MAX:
            r["spur"], r["power"], r["per"] = spur_power(ctx, r, r["ref"][n - SPUR_READ])
            rest_record(ctx, r, w, n)
            fail("the run at rest: the phase error still drifts %.3f ps over the last %d REF cycles"
                 " after %d cycles (bound %.3f ps; spur there %.2f dBc)" % (
                     1e12 * drift, SPUR_READ, n, 1e12 * SPUR_DRIFT_MAX, r["spur"]))
        n, part = n + SPUR_MORE, part + 1
    r["spur"], r["power"], r["per"] = spur_power(ctx, r, r["ref"][n - SPUR_READ])
    r.update(drift=drift, cycles=n)
    rest_record(ctx, r, w, n)
    return r


def rest_record(ctx, r, w, n):
    """The run at rest's phase error a cycle, in the log and in rest_run.csv with VCTRL, VBP's mean
    and the pumps' low-pass of VBP."""
    print("note: run at rest, phase error at each REF edge (ps): %s" % " ".join(
        "%.3f" % (1e12 * e) for e in r["err"]), flush=True)
    with open(os.path.join(ctx.workdir, "rest_run.csv"), "w") as fh:
        fh.write("cycle,err_ps,vctrl_v,vbp_mean_v,vbps_v\n")
        for k in range(n):
            sel = (w["time"] >= r["ref"][k]) & (w["time"] < r["ref"][k + 1])
            fh.write("%d,%.4f,%.7f,%.7f,%.7f\n" % (k, 1e12 * r["err"][k], r["vctrl"][k],
                                                   np.mean(w["v(vbp)"][sel]),
                                                   np.interp(r["ref"][k], w["time"], w["v(vbps)"])))


def raw_vectors(ctx, name, tstop):
    """REF, FB, CKOUT, VCTRL, VBP and VDD's current of a run saved whole (binary raw, removed once
    read), and every node at its end (state)."""
    path = os.path.join(ctx.workdir, name + ".raw")
    names, types, data = read_raw(path)
    os.remove(path)
    col = {n: j for j, n in enumerate(names)}
    cur = [n for n in ("i(vdd", "i(vdd)", "vdd#branch") if n in col]
    for n in ("time", "ref", "fb", "ckout", "vctrl", "vbp", "xpll.xcp.vbps"):
        if n not in col:
            fail("%s: no vector %s in its raw file" % (name, n))
    if not cur:
        fail("%s: no current of Vdd in its raw file" % name)
    t = data[:, col["time"]]
    if t[-1] < 0.999 * tstop:
        fail("%s ended at %.4g s of %.4g s" % (name, t[-1], tstop))
    out = {"time": t, "i(vdd)": data[:, col[cur[0]]], "v(vbps)": data[:, col["xpll.xcp.vbps"]]}
    for n in ("ref", "fb", "ckout", "vctrl", "vbp"):
        out["v(%s)" % n] = data[:, col[n]]
    out["state"] = {n: float(data[-1, j]) for j, (n, ty) in enumerate(zip(names, types))
                    if ty == "voltage" and "#" not in n and n != "0"}
    return out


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


def spur_power(ctx, r, t0):
    """Reference spur of CKOUT and supply power over SPUR_READ REF cycles from t0."""
    t, w = r["t"], r["w"]
    t_end = t0 + SPUR_READ * T_REF
    ck = r["ck"][(r["ck"] >= t0) & (r["ck"] < t_end)]
    k = np.arange(len(ck))
    slope, icpt = np.polyfit(k, ck, 1)
    tie = ck - (icpt + slope * k)
    x1 = 2.0 / len(tie) * np.sum(tie * np.exp(-2j * np.pi * F_REF * ck))
    spur = 20 * np.log10(max(2 * np.pi * abs(x1) / slope, 1e-12) / 2)
    sel = (t >= t0) & (t <= t_end)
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
        # this corner's ring; band search's model chooses from it (R4)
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
    print("note: RTL: godwit_ctrl (d_cosim, Icarus) in the settling run from band search's end: PRESET's"
          " release, the PFD's enable, injection's arming and cut, the lock flag, CPC", flush=True)
    print("note: model: band search (model/band_search.py's choice on this corner's ring, band %d,"
          " loaded into the RTL at its start); ring and divider fitted; DONE and MARK timers off the"
          " RTL's lock flag; the whole-deck runs' PFD enable and injection arming" % band, flush=True)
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
        figs["whole_deck_sim_ns"] = WD_SIM[0] * 1e9
        show(figs, shown)
        fail("whole transistor deck: %s" % e)
    figs["whole_deck_cpu_min"] = (ngrun.CPU[0] - cpu0) / 60
    figs["whole_deck_sim_ns"] = WD_SIM[0] * 1e9
    show(figs, shown)
    print_bench_time(start)


def show(figs, shown):
    """Figures not printed yet, as they come (a later run that stops keeps the earlier ones)."""
    for k, v in figs.items():
        if k not in shown:
            print("%s = %.6g" % (k, v), flush=True)
            shown.add(k)


def whole_deck_runs(ctx, ndiv, band, cpc, bd, loop, s, figs, shown):
    """Hold, trim (N = 16), the relaxed options' check and the runs started in lock; figures
    into figs."""
    k1 = s["k_step"] if s["k_step"] is not None else len(s["ref"])
    v_lock = float(np.mean(s["vctrl"][max(0, k1 - 8):k1]))
    hold, d_ref = hold_pass(ctx, ndiv, band, cpc, v_lock)
    figs.update(vctrl_lock_v=v_lock, ref_delay_ps=d_ref * 1e12, e_rest_ps=s["e_rest"] * 1e12)
    if ndiv == 16:
        src, hist = trim(ctx, ndiv, band, cpc, hold, v_lock, bd["k_v_pre"])
        passes = len(hist) - 1
        shift = lock_shift(ctx, s["ring_fit"], v_lock, cpc, ndiv)
        figs["rest_shift_mv"] = shift * 1e3
    else:
        # untrimmed: the rows at N = 8 are judged on differences of runs that share their start
        src, passes = hold, 0
    f_free = src["f"]
    figs.update(trim_passes=passes, start_f_err_pct=100 * (f_free / (ndiv * F_REF) - 1))
    show(figs, shown)
    worst = check_relaxed(ctx, src)
    relaxed = worst is not None and worst <= CHECK_TOL
    if worst is not None:
        figs["relaxed_check_ps"] = worst * 1e12
    figs["relaxed_used"] = int(relaxed)
    show(figs, shown)
    # offsets from the loop's rest: the settling run's static offset (same pfd, cp, bias, ilock, lf);
    # the +-30 ps pair from one start; the +-1 ns runs each from its own point of the same pass
    # (one start cost the -1 ns run 1 ns more)
    plan = [((+30e-12, -30e-12), False, WD_CYCLES, relaxed)]
    if ndiv == 16:
        plan = ([((0.0,), False, WD_CYCLES, False)] + plan +
                [((+1e-9,), True, KICK_CYCLES, relaxed), ((-1e-9,), True, KICK_CYCLES, relaxed)])
    runs, starts = {}, {}
    for offs, inj, cycles, rel in plan:
        lead = max(lead_of(s["e_rest"] + e0, d_ref) for e0 in offs)
        start = start_at(src, lead)
        if start is None:
            fail("%s: no FB edge %.3g ns or more into it" % (src["name"], 1e9 * lead))
        for e0 in offs:
            name = "wd_%+dps" % round(e0 * 1e12)
            starts[e0] = start
            if e0 == 0.0:
                runs[e0] = rest_run(ctx, ndiv, band, cpc, start, s["e_rest"], d_ref, hist[-1][0], shift)
                figs.update(spur_dbc=runs[e0]["spur"], spur_drift_ps=runs[e0]["drift"] * 1e12,
                            spur_cycles=runs[e0]["cycles"], power_mw=runs[e0]["power"],
                            f_locked_ghz=runs[e0]["per"])
                show(figs, shown)
                continue
            runs[e0] = locked_run(ctx, name, ndiv, band, cpc, start, s["e_rest"] + e0, d_ref, inj,
                                  cycles, rel)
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
        v0 = starts[+30e-12][0]["vctrl"]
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

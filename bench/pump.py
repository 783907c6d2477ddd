#!/usr/bin/env python3
"""Pump bench: each pump's balance point behind the PFD, the replica loops' margins, up/down matching."""
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ngrun  # noqa: E402
from bench_time import print_bench_time, print_figures  # noqa: E402
from deckparts import buffer  # noqa: E402
from model import band_search, measure_blocks  # noqa: E402
from model.ctx import Ctx  # noqa: E402
from model.noise import _lines, subckt  # noqa: E402

NS = range(8, 17)
CPC_BAL = 16            # the DAC's N = 16 code of the loop sizing (lf: C1 for CPC = 16)
# REF period of the balance deck: short, as the model's edge decks (every pump pulse and its
# recovery fit in one cycle); the idle current (leakage) read before each REF edge drops out
T_REF = 0.5e-9
STEP = 2e-12
# errors at the PFD's inputs, ps: the first cycle warms up; alternating signs keep the dummy
# nodes centred; -24..+16 brackets both pumps' balance points as landed (-9.5, +3.4 at ss_cold)
ERRS_PS = (0, -8, 8, -16, 16, -24, 0, -4, 4)
# the decks' own shunt, node to ground (measure_blocks._head): no cell's, taken out of the
# leakage onto VCTRL
RSHUNT = 1e9
# replica loops: broken at each PMOS source's gate (amplifier output, gate)
BREAKS = (("main", "npc", "vpc"), ("res", "npr", "vpb2"))
AC_SWEEP = "dec 40 1e3 1e11"


def fail(msg):
    print("pump bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def cpc_range():
    """Least and greatest CPC of band search's table over N = 8..16 and every band (a superset
    of the codes band search can pick)."""
    k_dac, h = band_search.register_defaults()
    c = [band_search.cpc(k_dac, h, b, n) for b in h for n in NS]
    return min(c), max(c)


def v_pre(ctx):
    """VCTRL that lf's preset sets, with the bias on VCTRL."""
    d = measure_blocks._head(ctx, "pump: V_PRE") + "Ven en 0 {vdd}\n"
    d += "Xlf vctrl vbp hi vdd 0 lf\nXb vctrl en vbp vbn vdd 0 bias\n"
    d += ".nodeset v(xb.x)=0.25 v(vctrl)=0.25 v(vbp)=0.25 v(xb.y)=0.3\n"
    d += ".control\nop\nprint v(vctrl) v(vbp) v(vbn)\n.endc\n.end\n"
    log = ctx.run("vpre", d)
    return _printed(log, "v(vctrl)", "vpre")


def _printed(log, key, name):
    for line in log.splitlines():
        w = line.split("=")
        if len(w) == 2 and w[0].strip().lower() == key:
            return float(w[1])
    raise ngrun.SimError("%s: no %s in the log" % (name, key))


def _bits(code):
    return " ".join("hi" if (code >> i) & 1 else "0" for i in range(6))


def _held(vctrl):
    """VCTRL held (charge into it read from Vc), the bias making VBN at that VCTRL, VBP held at
    the bias's level (charge read from Vqb)."""
    return ("Vc vctrl 0 %.6g\nVbe be 0 {vdd}\nXb vctrl be vbpb vbn vdd 0 bias\n"
            "Ehold vbpe 0 vbpb 0 1\nVqb vbp vbpe 0\n" % vctrl)


def balance_deck(ctx, vctrl, code, errs=ERRS_PS, lf=False, name=None):
    """pfd driving cp, win and ilock as in spice/pll.sp; REF and FB from ideal edges through kit
    buffers; FB edge k at REF edge k + errs[k-1] (ps). With lf, the filter on VCTRL and VBP with
    PRESET low, as in lock."""
    n = len(errs)
    d = measure_blocks._head(ctx, "pump: charge per cycle against phase error, CPC %d" % code)
    d += _held(vctrl)
    if lf:
        d += "Xlf vctrl vbp 0 vdd 0 lf\n"
    # PFD_EN low at the operating point (UP = DN = 0, pumps idle, dummy nodes balanced), on
    # before the first REF edge; FL_EN low, as at rest after lock
    d += "Ven en 0 pwl(0 0 200p 0 220p {vdd})\nVfl fl 0 0\n"
    d += "Vrefi refi 0 pulse(0 {vdd} %g 20p 20p %g %g)\n" % (T_REF - 10e-12, T_REF / 2 - 20e-12, T_REF)
    pts = ["0 0"]
    for k, e in enumerate(errs):
        t = (k + 1) * T_REF + e * 1e-12 - 10e-12
        pts += ["%.6g 0" % t, "%.6g {vdd}" % (t + 20e-12), "%.6g {vdd}" % (t + T_REF / 2 - 20e-12),
                "%.6g 0" % (t + T_REF / 2)]
    d += "Vfbi fbi 0 pwl(%s)\n" % " ".join(pts)
    d += buffer("bref", "refi", "ref") + buffer("bfb", "fbi", "fb")
    d += "Cw_ref ref 0 {cwire}\nCw_fb fb 0 {cwire}\n"
    d += "Xpfd ref fb en up upb dn dnb vdd 0 pfd\n"
    d += "Xcp up upb dn dnb %s vbn vctrl vbp vdd 0 cp\n" % _bits(code)
    d += "Xwin ref up dn en inw outl spu spd vdd 0 win\n"
    d += "Xil spu spd fl vbp vbn vctrl vdd 0 ilock\n"
    d += "Ci inw 0 1f\nCo outl 0 1f\n"
    for net in ("up", "upb", "dn", "dnb", "spu", "spd", "vbn", "vctrl", "vbp"):
        d += "Cw_%s %s 0 {cwire}\n" % (net, net)
    tend = (n + 0.8) * T_REF
    d += ".option method=trap\n.tran 1p %.6g 0 %g\n.control\nrun\n" % (tend, STEP)
    d += measure_blocks._wr(name or "bal_%d" % code, ["v(ref)", "v(fb)", "i(vc)", "i(vqb)"])
    d += ".endc\n.end\n"
    return d, tend


def balance(ctx, vctrl, code, errs=ERRS_PS, t_loop=None, tag=None):
    """Each pump's charge a cycle against the PFD error; the errors at which it is zero. With
    t_loop (the loop's REF period), lf in the deck and the main pump's charge a loop cycle,
    leakage included: the deck's cycle as run plus the idle current over the rest of t_loop
    ("main"); "main_idle" is the balance less the idle current, as without t_loop."""
    name = "bal_%s" % (tag if tag is not None else code)
    d, tend = balance_deck(ctx, vctrl, code, errs, t_loop is not None, name)
    sh = re.findall(r"\brshunt=([0-9.eE+-]+)", d)
    if t_loop is not None and [float(x) for x in sh] != [RSHUNT]:
        raise ngrun.SimError("%s: the deck's shunts %s, not rshunt=%g" % (name, sh, RSHUNT))
    ctx.run(name, d, tend=tend)
    a = ctx.data(name)
    t, vh = a["time"], ctx.vdd / 2
    n = len(errs)
    ref = ngrun.edges(t, measure_blocks._col(a, "v(ref)", name), vh)
    fb = ngrun.edges(t, measure_blocks._col(a, "v(fb)", name), vh)
    if len(ref) < n or len(fb) < n:
        raise ngrun.SimError("%s: %d REF and %d FB edges of %d" % (name, len(ref), len(fb), n))
    err = (fb[:n] - ref[:n])
    out = {"err": err[1:]}
    for key, pump in (("i(vc)", "main"), ("i(vqb)", "res")):
        i = measure_blocks._col(a, key, name)
        q, q_loop, i_quiet = [], [], []
        for k in range(1, n):
            lo, hi = ref[k] - 0.3 * T_REF, ref[k] + 0.7 * T_REF
            sel = (t >= lo) & (t <= hi)
            q_run, t_run = np.trapezoid(i[sel], t[sel]), t[sel][-1] - t[sel][0]
            # less the idle current (leakage), read before the edge
            quiet = (t >= lo) & (t <= lo + 0.1 * T_REF)
            i0 = np.trapezoid(i[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])
            q.append(q_run - i0 * t_run)
            i_quiet.append(i0)
            if t_loop is not None:
                # the rest of the loop's cycle idle: the operating point's current (t = 0); the
                # shunt's current at VCTRL taken out over the whole cycle
                q_loop.append(q_run + i[0] * (t_loop - t_run) + vctrl / RSHUNT * t_loop)
        out["q_" + pump] = np.array(q)
        out[pump] = zero_error(err[1:], np.array(q), "%s (%s pump)" % (name, pump))
        if t_loop is not None and pump == "main":
            # the operating point (every cell idle, PFD_EN low): the cells' leakage onto VCTRL
            out["i_idle"] = float(i[0]) + vctrl / RSHUNT
            out["i_quiet"] = np.array(i_quiet) - float(i[0])
            out["q_main_loop"] = np.array(q_loop)
            out["main_idle"] = out["main"]
            out["main"] = zero_error(err[1:], np.array(q_loop), "%s (main pump, leakage in)" % name)
        # gain near zero error against the gain further out (the PFD's late pulse narrows)
        e, qq = err[1:], np.array(q)
        near, far = np.abs(e) <= 5e-12, np.abs(e) >= 8e-12
        if np.count_nonzero(near) < 2 or np.count_nonzero(far) < 2:
            raise ngrun.SimError("%s: too few errors near zero or far from it" % name)
        out["gain_" + pump] = np.polyfit(e[near], qq[near], 1)[0] / np.polyfit(e[far], qq[far], 1)[0]
    return out


def zero_error(err, q, what):
    """Error at which q is zero: linear between the two neighbouring errors that bracket it."""
    o = np.argsort(err)
    e, y = err[o], q[o]
    j = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if len(j) != 1:
        raise ngrun.SimError("%s: charge changes sign %d times over errors %s ps (fC: %s)"
                             % (what, len(j), np.round(e * 1e12, 1), np.round(y * 1e15, 4)))
    j = j[0]
    return float(e[j] - y[j] * (e[j + 1] - e[j]) / (y[j + 1] - y[j]))


def broken_cp(text):
    """.subckt cp_brk: cp with each replica loop's PMOS-source gate split from the amplifier's
    output, both on ports (gate, output for each loop)."""
    ports, body = subckt(text, "cp")
    new, extra = [], []
    for s in body:
        w = s.split()
        for _, dev, node in BREAKS:
            if w[0].lower() == dev:
                if w[2].lower() != node:
                    raise ngrun.SimError("cp: %s's gate is %s, not %s" % (dev, w[2], node))
                w[2] = node + "_g"
                extra += [w[2], node]
                s = " ".join(w)
        new.append(s)
    if len(extra) != 2 * len(BREAKS):
        raise ngrun.SimError("cp: %d of the devices %s found"
                             % (len(extra), [b[1] for b in BREAKS]))
    params = [w for s in _lines(text) if s.split()[0].lower() == ".subckt"
              and s.split()[1].lower() == "cp" for w in s.split()[2:] if "=" in w]
    return ".subckt cp_brk %s %s %s\n%s\n.ends cp_brk\n" % (
        " ".join(ports), " ".join(extra), " ".join(params), "\n".join(new))


def loop_gain(ctx, vctrl, code, cp_brk):
    """Return ratio T(f) of each replica loop, idle pumps (UP = DN = 0): injected in series as
    a voltage, then into the node as a current; T from both (Middlebrook's double injection)."""
    name = "rep_%d" % code
    d = measure_blocks._head(ctx, "pump: replica loops broken at the PMOS gates, CPC %d" % code)
    d += cp_brk + _held(vctrl)
    # cp on a supply of its own, for its idle power
    d += "Vdp vdp 0 {vdd}\n"
    d += "Xcp 0 hi 0 hi %s vbn vctrl vbp vdp 0 vpc_g vpc vpb2_g vpb2 cp_brk\n" % _bits(code)
    d += "Cw_vbn vbn 0 {cwire}\n"
    ctl = ".control\nop\nlet p_cp = -i(vdp)*v(vdp)\nprint p_cp\n"
    for pump, (_, _, node) in zip(("main", "res"), BREAKS):
        d += "Vin%s %s %s_g dc 0 ac 0\nIin%s 0 %s_g dc 0 ac 0\n" % (pump, node, node, pump, node)
        ctl += ("alter @vin%s[acmag] = 1\nac %s\nlet t = -v(%s)/v(%s_g)\n"
                "let tr = real(t)\nlet ti = imag(t)\n" % (pump, AC_SWEEP, node, node))
        ctl += measure_blocks._wr("%s_%s_v" % (name, pump), ["tr", "ti"])
        ctl += ("alter @vin%s[acmag] = 0\nalter @iin%s[acmag] = 1\nac %s\n"
                "let t = -i(vin%s)/(1 + i(vin%s))\nlet tr = real(t)\nlet ti = imag(t)\n"
                % (pump, pump, AC_SWEEP, pump, pump))
        ctl += measure_blocks._wr("%s_%s_i" % (name, pump), ["tr", "ti"])
        ctl += "alter @iin%s[acmag] = 0\n" % pump
    log = ctx.run(name, d + ctl + ".endc\n.end\n")
    out = {"p_cp": _printed(log, "p_cp", name)}
    for pump in ("main", "res"):
        t = {}
        for k in ("v", "i"):
            a = ctx.data("%s_%s_%s" % (name, pump, k))
            t[k] = measure_blocks._col(a, "tr", name) + 1j * measure_blocks._col(a, "ti", name)
            f = a["time"]
        tl = (t["v"] * t["i"] - 1) / (t["v"] + t["i"] + 2)
        out[pump] = margin(f, tl, "%s (%s)" % (name, pump))
    return out


def margin(f, tl, what):
    """(crossover Hz, phase margin deg, DC gain dB) of a return ratio."""
    mag = np.abs(tl)
    ph = np.degrees(np.unwrap(np.angle(tl)))
    if mag[0] <= 1 or abs(ph[0]) > 45:
        raise ngrun.SimError("%s: no negative-feedback gain at %.3g Hz (|T| %.3g, %.0f deg)"
                             % (what, f[0], mag[0], ph[0]))
    j = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if len(j) == 0:
        raise ngrun.SimError("%s: |T| stays above 1 up to %.3g Hz" % (what, f[-1]))
    j = j[0]
    x = (0 - np.log(mag[j])) / (np.log(mag[j + 1]) - np.log(mag[j]))
    fc = float(np.exp(np.log(f[j]) + x * (np.log(f[j + 1]) - np.log(f[j]))))
    pc = float(ph[j] + x * (ph[j + 1] - ph[j]))
    if np.any(mag[j + 2:] > 1):
        raise ngrun.SimError("%s: |T| rises above 1 again past %.3g Hz" % (what, fc))
    return fc, 180.0 + pc, 20 * math.log10(mag[0])


def main():
    start = time.time()
    ctx = Ctx.from_env("pump")
    figs = {}
    try:
        lo, hi = cpc_range()
        vp = v_pre(ctx)
        figs["vctrl_v"] = vp
        figs["cpc_lo"], figs["cpc_hi"] = lo, hi
        # each pump's balance point behind the PFD
        b = balance(ctx, vp, CPC_BAL)
        figs["main_balance_ps"] = b["main"] * 1e12
        figs["res_balance_ps"] = b["res"] * 1e12
        figs["balance_gap_ps"] = abs(b["main"] - b["res"]) * 1e12
        figs["main_gain_near_ratio"] = b["gain_main"]
        figs["res_gain_near_ratio"] = b["gain_res"]
        # replica loops at the least and greatest CPC
        text = open(ctx.netlist).read()
        brk = broken_cp(text)
        pms = []
        for tag, code in (("lo", lo), ("hi", hi)):
            g = loop_gain(ctx, vp, code, brk)
            figs["power_idle_%s_uw" % tag] = g["p_cp"] * 1e6
            for pump in ("main", "res"):
                fc, pm, a0 = g[pump]
                figs["pm_%s_%s_deg" % (pump, tag)] = pm
                figs["fc_%s_%s_mhz" % (pump, tag)] = fc / 1e6
                figs["a0_%s_%s_db" % (pump, tag)] = a0
                pms.append(pm)
        figs["replica_pm_min_deg"] = min(pms)
        # up/down matching over the usable VCTRL range, held on (the model's measurement)
        v = measure_blocks.default_vgrid(ctx, 7)
        m = measure_blocks.pump(ctx, [lo, CPC_BAL, hi], v, match_code=CPC_BAL)
        figs["match_v_lo"], figs["match_v_hi"] = v[0], v[-1]
        for c in (lo, CPC_BAL, hi):
            figs["mismatch_main_cpc%d_pct" % c] = 100 * float(np.max(m["mismatch"][c]))
        i2u, i2d = m["i2_up"], m["i2_dn"]
        figs["mismatch_res_pct"] = 100 * float(np.max(np.abs(i2u - i2d) / (0.5 * (i2u + i2d))))
        figs["i_cp1_cpc%d_ua" % CPC_BAL] = 1e6 * float(np.interp(vp, v, m["i_up"][CPC_BAL]))
        figs["i_cp2_ua"] = 1e6 * float(np.interp(vp, v, i2u))
    except (ngrun.SimError, ValueError, OSError) as e:
        fail(str(e))
    print("note: balance at VCTRL = V_PRE, CPC %d, REF period %.1f ns; charges per cycle less the "
          "idle current; replica loops at V_PRE, CPC %d and %d (least and greatest of band search's "
          "table over N = 8..16 and every band)" % (CPC_BAL, T_REF * 1e9, lo, hi))
    for k, e in enumerate(b["err"]):
        print("note: error %+.2f ps: main %+.4f fC, res %+.4f fC"
              % (e * 1e12, b["q_main"][k] * 1e15, b["q_res"][k] * 1e15))
    print_figures(figs, fail)
    print_bench_time(start)


if __name__ == "__main__":
    main()

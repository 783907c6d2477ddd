#!/usr/bin/env python3
"""Ring bench (command bench, one run per corner).

Tuning curves of ring + bias per band over the usable VCTRL range (0.15 V .. VDD - 0.22 V), the
preset point V_PRE from lf, K_V there, gm_b of bias's VBP output, the VBP clamp and the ring at it,
the VCTRL clamps of bias (where 100 uA from a pump holds VCTRL, their current at the range's ends,
the ring at both clamp levels), and the worst first DN pulse with fast lock: 1 mA pushed into VBP
for 4 ns with lf's C1 and C2 in place, band 0, from V_PRE and from the slow clamp, the ring's
frequency measured cycle by cycle (kick_fmin_ghz: lowest, 0 if the ring stops).
Env: SIGNOFF_DIR (work folder), SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire),
SIGNOFF_NETLIST (subckts ring, bias, lf and, if present, obuf). Writes its decks in SIGNOFF_DIR,
runs ngspice (at most two at a time), prints `name = number`, writes tuning.csv.
Exits non-zero when any simulation fails or a measurement cannot be made.
"""
import os, re, sys, subprocess, math
import numpy as np
from concurrent.futures import ThreadPoolExecutor

WD = os.environ["SIGNOFF_DIR"]
HDR = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NET = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
VLO = 0.15            # usable VCTRL range, low end (fast)
VHI_MARGIN = 0.22     # usable VCTRL range, high end = VDD - 0.22 (slow)
NPAR = 2              # ngspice processes at once
FAIL = []

def hdr_param(name):
    txt = open(HDR).read()
    m = re.search(r"\b%s\s*=\s*([0-9.eE+-]+)" % name, txt)
    if not m:
        sys.exit("ring bench: no .param %s in SIGNOFF_HEADER" % name)
    return float(m.group(1))

VDD = hdr_param("vdd")
VHI = VDD - VHI_MARGIN
HAS_OBUF = re.search(r"^\s*\.subckt\s+obuf\b", open(NET).read(), re.I | re.M) is not None

if HAS_OBUF:
    LOAD = ("* ring outputs loaded as in the loop: obuf #1 (CKOUT, 20 fF) and obuf #2 (divider clock,\n"
            "* 2 fF stand-in for the divider input)\n"
            "Xo1 op on ck1 vddo 0 obuf\nXo2 op on ck2 vddo 0 obuf\nVddo vddo 0 {vdd}\n"
            "Cck1 ck1 0 20f\nCck2 ck2 0 2f\n")
else:
    LOAD = ("* no obuf subckt in the netlist: 1 fF per ring output stands in for the two buffer inputs\n"
            "Cop op 0 1f\nCon on 0 1f\n")

def spiceinit():
    p = os.path.join(WD, ".spiceinit")
    if not os.path.exists(p):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        open(p, "w").write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                           "osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)

def stopped_early(log, tend):
    """A transient that stopped with "timestep too small" before 99.9 % of tend (ngspice 45 now
    and then reports it on the very last step, with the whole run done: that one counts as done)."""
    ts = [float(x) for x in re.findall(r"timestep too small; time = ([0-9.eE+-]+)", log, re.I)]
    return any(t < 0.999 * tend for t in ts) if tend else bool(ts)

def ngspice(name, deck, record=True, tend=None):
    """Write deck, run it, return the log text; record a failure (unless record is False).
    tend: the transient's stop time, for stopped_early."""
    path = os.path.join(WD, name + ".sp")
    open(path, "w").write(deck)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=WD, capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(WD, name + ".log"), "w").write(log)
    ts = [float(x) for x in re.findall(r"timestep too small; time = ([0-9.eE+-]+)", log, re.I)]
    late = bool(ts) and tend is not None and not stopped_early(log, tend)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|no convergence", l, re.I)
           and "model issue" not in l.lower()
           and not (late and re.search(r"timestep too small|aborted|incomplete or empty netlist|"
                                       r"no simulations run", l, re.I))]
    if (r.returncode != 0 and not late or bad) and record:
        FAIL.append("%s: rc=%d %s" % (name, r.returncode, "; ".join(bad[:3])))
    return log

def get(log, key):
    m = re.search(r"^%s\s*=\s*([0-9.eE+-]+)" % re.escape(key), log, re.M)
    return float(m.group(1)) if m else None

def bandsrc(b):
    return ("Vb0 b0 0 %g\nVb1 b1 0 %g\nVb2 b2 0 %g\n" %
            (VDD * (b & 1), VDD * ((b >> 1) & 1), VDD * ((b >> 2) & 1)))

def nodeset(vc):
    """Starting guess for the bias loop's operating point (the -40 C op fails without it)."""
    return (".nodeset v(xb.x)=%.4f v(vbp)=%.4f v(vbn)=%.4f v(xb.y)=0.3\n" % (vc, vc, 0.5 - 0.75 * (vc - VLO))
            # the VCTRL clamps' comparators, idle (the -40 C op at ss fails without them)
            + ".nodeset v(xb.oh)=%.4f v(xb.ohb)=0 v(xb.ol)=0 v(xb.olb)=%.4f\n" % (VDD, VDD))

def head(title):
    return "* %s\n.include %s\n.include %s\n" % (title, HDR, NET)

# ---- 1. V_PRE from lf with PRESET = 1 ------------------------------------------------------
def vpre():
    d = head("ring bench: V_PRE of lf (PRESET = 1)") + (
        "Vdd vdd 0 {vdd}\nVpr pr 0 {vdd}\nVvbp vbp 0 %.4f\nXlf vc vbp pr vdd 0 lf\n" % (VDD / 2) +
        ".control\nop\nprint v(vc)\nlet ilf = -i(vdd)\nprint ilf\n.endc\n.end\n")
    log = ngspice("vpre", d)
    v, i = get(log, "v(vc)"), get(log, "ilf")
    if v is None:
        FAIL.append("vpre: no result")
        return 0.3, 0.0
    return v, i

# ---- 2. one ring transient --------------------------------------------------------------------
def ring_run(name, b, vc, fest, extra="", nper=12, skip=3):
    """Ring + bias at DC VCTRL = vc, band b, nper expected periods of which the first skip are
    start-up (nper - skip >= 5). Returns (f_GHz, ring supply current A)."""
    per = 1.0 / fest
    tst = 0.6e-9 + nper * per
    # 60 steps a period; a run that stops with "timestep too small" (BSIM-CMG near the slow
    # end with the obuf loads, seen at steps of 5 ps and more) is run once more at 2 ps
    steps = [per / 60] + ([2e-12] if per / 60 > 2e-12 else [])
    for k, st in enumerate(steps):
        log = _ring_deck(name, b, vc, extra, st, tst, record=k == len(steps) - 1)
        if not stopped_early(log, tst):
            break
    return _ring_meas(name, per, skip)

def _ring_deck(name, b, vc, extra, st, tst, record):
    d = head("ring bench: %s band %d VCTRL %.4f" % (name, b, vc))
    d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vc
    d += bandsrc(b)
    d += "Xb vc en vbp vbn vdd 0 bias\n" + nodeset(vc)
    d += extra
    d += "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n"
    d += LOAD
    d += "* start-up kick\nIk op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    d += ".option method=trap rshunt=1e9 itl1=500\n.tran %.4g %.4g\n" % (st, tst)
    d += ".control\nrun\nwrdata %s.txt v(op) v(on) i(vddr)\n.endc\n.end\n" % name
    return ngspice(name, d, record=record, tend=tst)

def _ring_meas(name, per, skip):
    try:
        a = np.loadtxt(os.path.join(WD, name + ".txt"))
    except Exception:
        FAIL.append("%s: no waveform" % name)
        return 0.0, 0.0
    t, x, iv = a[:, 0], a[:, 1] - a[:, 3], -a[:, 5]
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    tc = tc[tc > 0.4e-9 + skip * per]
    if len(tc) < 4 or (x[t > t[-1] / 2].max() - x[t > t[-1] / 2].min()) < 0.02:
        return 0.0, 0.0
    tc = tc[-6:]
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    ia = np.trapezoid(iv[m], t[m]) / (t[m][-1] - t[m][0])
    return f / 1e9, ia

def ring_point(name, b, vc, fest, extra="", nper=12, skip=3):
    """Run; if the step or window was off, once more sized from the first result (bounded)."""
    f, ia = ring_run(name, b, vc, fest, extra=extra, nper=nper, skip=skip)
    if f > 0 and (f * 1e9 < 0.7 * fest or f * 1e9 > 1.6 * fest):
        f, ia = ring_run(name, b, vc, f * 1e9, extra=extra, nper=nper, skip=skip)
    elif f == 0:
        f, ia = ring_run(name, b, vc, fest / 2.5, extra=extra, nper=nper, skip=skip)
    return f, ia

# ---- 3. gm_b at V_PRE ----------------------------------------------------------------------------
def gmb(vp):
    d = head("ring bench: gm_b of bias VBP output at V_PRE (.ac, 1 A into VBP)")
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vp + bandsrc(7) + nodeset(vp)
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Iac 0 vbp dc 0 ac 1\n.option rshunt=1e9 itl1=500\n.control\nac lin 1 1k 1k\nlet zr = mag(v(vbp))\nprint zr\n.endc\n.end\n"
    log = ngspice("gmb", d)
    z = get(log, "zr")
    if z is None:
        FAIL.append("gmb: no result")
        return 0.0
    return 1.0 / z

# ---- 4. VBP clamp: 1 mA into VBP -------------------------------------------------------------
def clamp():
    d = head("ring bench: VBP with 1 mA pushed into it (bias at VCTRL = VDD - 0.22)")
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % VHI + bandsrc(0) + nodeset(VHI)
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Ipush 0 vbp dc 1m\n.option rshunt=1e9 itl1=500\n.control\nop\nprint v(vbp)\n.endc\n.end\n"
    log = ngspice("clamp", d)
    v = get(log, "v(vbp)")
    if v is None:
        FAIL.append("clamp: no result")
        return VDD
    return v

# ---- 5. VBP kick: the worst first DN pulse with fast lock, and the ring cycle by cycle ----------
KICK_I = 1e-3         # into VBP (resistor pump + I_LOCK2 are ~0.1 mA today; designed for 1 mA)
KICK_T = 4e-9         # the longest first DN pulse
def kick(name, vc0, fest):
    """Band 0, bias + ring + lf (C1 on VCTRL, C2 on VBP, PRESET = 0), VCTRL starting at vc0 and
    left free on C1 (the clamps act on it). KICK_I pushed into VBP for KICK_T. Returns the lowest
    instantaneous frequency (GHz) over the cycles from the pulse start to the end (a final gap
    without a crossing counts as a cycle), and the highest VBP."""
    per = 1.0 / fest
    t0 = max(3e-9, 0.6e-9 + 2.5 * per)     # two whole periods before the pulse
    tend = t0 + KICK_T + max(4e-9, 4 * per)
    d = head("ring bench: %s, %g mA into VBP for %g ns, band 0, VCTRL from %.4f V" %
             (name, KICK_I * 1e3, KICK_T * 1e9, vc0))
    d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\nVen en 0 {vdd}\nVpr pr 0 0\n" + bandsrc(0)
    d += "Xb vc en vbp vbn vdd 0 bias\nXlf vc vbp pr vdd 0 lf\n" + nodeset(vc0)
    d += ".ic v(vc)=%.5f\n" % vc0
    d += "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD
    d += "Ik op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    d += "Ipush 0 vbp pulse(0 %g %g 20p 20p %g 1)\n" % (KICK_I, t0, KICK_T)
    d += ".option method=trap rshunt=1e9 itl1=500\n.tran 2p %.4g 0 2p\n" % tend
    d += ".control\nrun\nwrdata %s.txt v(op) v(on) v(vbp) v(vc)\n.endc\n.end\n" % name
    ngspice(name, d, tend=tend)
    try:
        a = np.loadtxt(os.path.join(WD, name + ".txt"))
    except Exception:
        FAIL.append("%s: no waveform" % name)
        return 0.0, 0.0, 0.0
    t, x, vbp, vcc = a[:, 0], a[:, 1] - a[:, 3], a[:, 5], a[:, 7]
    # rising crossings of OP - ON with 10 mV hysteresis (a dead ring gives none)
    tc, armed = [], False
    for k in range(1, len(t)):
        if x[k] < -0.01:
            armed = True
        elif armed and x[k] >= 0.01:
            tc.append(t[k])
            armed = False
    tc = np.array(tc)
    before = tc[tc < t0]
    if len(before) < 2:
        FAIL.append("%s: ring not running before the pulse" % name)
        return 0.0, float(vbp.max()), float(vcc.max())
    seg = np.concatenate([before[-1:], tc[tc >= t0], [t[-1]]])
    f = 1.0 / np.diff(seg)
    # the final gap counts only when it is longer than the last whole period
    fmin = min(f[:-1].min() if len(f) > 1 else f[-1], f[-1] if len(f) < 2 or f[-1] < f[-2] else 1e30)
    return fmin / 1e9, float(vbp.max()), float(vcc.max())

def fr7max_est(res):
    return max(f for v, f, ia in res[7])

# ---- 6. VCTRL clamps: where ~100 uA from a pump holds VCTRL, and their current inside the range --
def vclamps():
    """DC: bias alone, 100 uA pushed into / pulled out of VCTRL (the clamps carry it all), and
    VCTRL forced at the usable range's ends (the clamps' leakage there)."""
    res = {}
    for tag, src in (("hi", "Ic 0 vc dc 100u\n"), ("lo", "Ic vc 0 dc 100u\n"),
                     ("at_vhi", "Vc vc 0 %.5f\n" % VHI), ("at_vlo", "Vc vc 0 %.5f\n" % VLO)):
        d = head("ring bench: VCTRL clamp, %s" % tag)
        d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + src + "Xb vc en vbp vbn vdd 0 bias\n"
        d += nodeset(0.3) + ".nodeset v(vc)=0.3\n"
        d += ".option rshunt=1e9 itl1=500\n.control\nop\nprint v(vc)\n"
        d += ("let ic = i(vc)\nprint ic\n" if tag.startswith("at") else "") + ".endc\n.end\n"
        log = ngspice("vclamp_" + tag, d)
        res[tag] = get(log, "ic") if tag.startswith("at") else get(log, "v(vc)")
        if res[tag] is None:
            FAIL.append("vclamp_%s: no result" % tag)
            res[tag] = 0.0
    return res

def main():
    os.makedirs(WD, exist_ok=True)
    spiceinit()
    vp, ilf = vpre()
    vp = min(max(vp, VLO + 0.03), VHI - 0.03) if vp else vp
    # VCTRL points: range ends, V_PRE, V_PRE +- 0.02 (K_V), and fill to about 6 inside
    inner = list(np.linspace(VLO, VHI, 6)[1:-1])
    pts = sorted(set([round(v, 4) for v in [VLO, VHI, vp, vp - 0.02, vp + 0.02] + inner]))
    # expected f (Hz) to size the time step: rough model, refined by the runs in order
    res = {}
    def band_job(b):
        out = []
        fest = 8e9 * 1.13 ** (b - 7)
        for j, v in enumerate(pts):
            f, ia = ring_point("r_b%d_%d" % (b, j), b, v, fest)
            out.append((v, f, ia))
            if f > 0:
                fest = f * 1e9 * 0.8
        return b, out
    with ThreadPoolExecutor(NPAR) as ex:
        for b, out in ex.map(band_job, range(8)):
            res[b] = out
        fut_g = ex.submit(gmb, vp)
        fut_c = ex.submit(clamp)
        g, vcl = fut_g.result(), fut_c.result()
    # ring in band 0 with VBP held at the clamp (1 mA pushed in), slow end of VCTRL
    vcl_v = vclamps()
    with ThreadPoolExecutor(NPAR) as ex:
        j1 = ex.submit(ring_point, "r_clamp", 0, VHI, 1.0e9, "Ipush 0 vbp dc 1m\n")
        j2 = ex.submit(ring_point, "r_vclamp_hi", 0, vcl_v["hi"], 0.2e9)
        j3 = ex.submit(ring_point, "r_vclamp_lo", 7, vcl_v["lo"], 1.2e9 * fr7max_est(res))
        j4 = ex.submit(kick, "kick_pre", vp, 1e9 * max(0.3, [f for v, f, ia in res[0] if abs(v - round(vp, 4)) < 1e-6][0]))
        fvh, _ = j2.result()
        j5 = ex.submit(kick, "kick_slow", vcl_v["hi"], max(fvh, 0.05) * 1e9)
        fcl, _ = j1.result()
        fvl, _ = j3.result()
        k1, k2 = j4.result(), j5.result()
    # figures
    with open(os.path.join(WD, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(8):
            for v, f, ia in res[b]:
                fh.write("%d,%.4f,%.5f\n" % (b, v, f))
    fr = {}
    for b in range(8):
        rng = [(v, f, ia) for v, f, ia in res[b] if VLO - 1e-6 <= v <= VHI + 1e-6]
        fs = [f for v, f, ia in rng]
        fpre = [f for v, f, ia in rng if abs(v - round(vp, 4)) < 1e-6][0]
        ipre = [ia for v, f, ia in rng if abs(v - round(vp, 4)) < 1e-6][0]
        fm = [f for v, f, ia in rng if abs(v - round(vp - 0.02, 4)) < 1e-6][0]
        fp = [f for v, f, ia in rng if abs(v - round(vp + 0.02, 4)) < 1e-6][0]
        mono = all(fs[k + 1] < fs[k] for k in range(len(fs) - 1))
        fr[b] = dict(fmin=min(fs), fmax=max(fs), fpre=fpre, kv=abs(fp - fm) / 0.04, ipre=ipre, mono=mono)
    print("vpre_v = %.4f" % vp)
    print("i_lf_preset_ua = %.3f" % (ilf * 1e6 if ilf else 0))
    print("f_low_ghz = %.4f" % fr[0]["fmin"])
    print("f_high_ghz = %.4f" % fr[7]["fmax"])
    ov = []
    for b in range(7):
        lo, hi = fr[b + 1]["fmin"], fr[b]["fmax"]
        ov.append(100 * (hi - lo) / math.sqrt(hi * lo) if lo > 0 and hi > 0 else -100)
    print("overlap_min_pct = %.2f" % min(ov))
    reach = []
    for b in range(8):
        p = fr[b]["fpre"]
        reach += [100 * (fr[b]["fmax"] / p - 1), 100 * (1 - fr[b]["fmin"] / p)] if p > 0 else [0]
    print("preset_reach_pct = %.2f" % min(reach))
    steps = [fr[b + 1]["fpre"] / fr[b]["fpre"] for b in range(7) if fr[b]["fpre"] > 0]
    print("step_max = %.4f" % max(steps))
    print("step_min = %.4f" % min(steps))
    print("monotonic_bands = %d" % sum(fr[b]["mono"] for b in range(8)))
    for b in range(8):
        print("fmin_b%d_ghz = %.4f" % (b, fr[b]["fmin"]))
        print("fmax_b%d_ghz = %.4f" % (b, fr[b]["fmax"]))
        print("fpre_b%d_ghz = %.4f" % (b, fr[b]["fpre"]))
        print("kv_b%d_ghz_per_v = %.3f" % (b, fr[b]["kv"]))
    print("i_d2_ua = %.2f" % (fr[7]["ipre"] / 4 * 1e6))
    print("gmb_ms = %.4f" % (g * 1e3))
    print("vbp_clamp_v = %.4f" % vcl)
    print("f_clamp_b0_ghz = %.4f" % fcl)
    print("vctrl_clamp_hi_v = %.4f" % vcl_v["hi"])
    print("vctrl_clamp_lo_v = %.4f" % vcl_v["lo"])
    print("i_vclamp_at_vhi_na = %.3f" % (abs(vcl_v["at_vhi"]) * 1e9))
    print("i_vclamp_at_vlo_na = %.3f" % (abs(vcl_v["at_vlo"]) * 1e9))
    print("f_vclamp_hi_b0_ghz = %.4f" % fvh)
    print("f_vclamp_lo_b7_ghz = %.4f" % fvl)
    print("kick_fmin_ghz = %.4f" % min(k1[0], k2[0]))
    print("kick_fmin_pre_ghz = %.4f" % k1[0])
    print("kick_fmin_slow_ghz = %.4f" % k2[0])
    print("vbp_kick_max_v = %.4f" % max(k1[1], k2[1]))
    bp = min(range(8), key=lambda b: abs(fr[b]["fpre"] - 4.0))
    print("power_band = %d" % bp)
    print("power_ring_mw = %.4f" % (fr[bp]["ipre"] * VDD * 1e3))
    if FAIL:
        for f in FAIL:
            print("FAIL " + f, file=sys.stderr)
        sys.exit(1)

if __name__ == "__main__":
    main()

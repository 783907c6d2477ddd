"""Block measurements for the loop model: pumps, injection, bias, PFD reset delay, window."""
import numpy as np

from model.ctx import ngrun

VLO = 0.15              # usable VCTRL, fast end
VHI_MARGIN = 0.22       # usable VCTRL, slow end = VDD - 0.22
MATCH_TOL = 0.05        # |I_up - I_dn| / mean for v_match
# edge decks: REF period 0.5 ns, so that quiet time costs few steps; every PFD event and win's
# flags still fit in one cycle. 2 ps a step at most: 4 ps stopped at ff at REF's second rise
# (notes/model-edge-deck-ff-step.md), 10 ps everywhere
T_EDGE = 0.5e-9
T_PFD_EN = 0.2e-9       # PFD out of reset, REF low
STEP_EDGE = 2e-12
# errors for win: 8 ps apart over the window's edge at every corner (53, 62, 74 ps at ff, tt,
# ss), and two far out for the injection width's line
WIN_ERRS = tuple(s * x * 1e-12 for s in (1, -1) for x in (48, 56, 64, 72, 80, 100, 130))
LIN_PAST = 20e-12       # widths on the line: |e| at least this past the onset
L_HOLD = 1e3            # H, DC short, open at loop frequencies
V_EDGE = 0.35           # x VDD, VCTRL of the edge decks (about V_PRE)


CLAMP_ON = 1e-6         # A, a VCTRL clamp conducting
CLAMP_GAP = 0.01        # V, grid kept this far inside a clamp's edge


def clamp_levels(ctx, name="clamps"):
    """VCTRL where the bias's fast and slow clamps start to conduct (CLAMP_ON), the bias alone."""
    deck = _head(ctx, "bias: VCTRL clamps' edges") + "Ven en 0 {vdd}\nVc vc 0 0.3\n"
    deck += "Xb vc en vbp vbn vdd 0 bias\n.dc Vc 0 {vdd} 2m\n.control\nrun\n"
    deck += _wr(name, ["i(Vc)"]) + ".endc\n.end\n"
    ctx.run(name, deck)
    d = ctx.data(name)
    v, i = d["time"], _col(d, "i(vc)", name)         # into VCTRL: > 0 sourced (fast clamp)
    mid = 0.5 * (VLO + ctx.vdd - VHI_MARGIN)
    fast = v[(v < mid) & (i > CLAMP_ON)]
    slow = v[(v > mid) & (i < -CLAMP_ON)]
    if not len(slow) or not len(fast):
        raise ngrun.SimError("%s: no clamp edge found (fast %d, slow %d points)"
                             % (name, len(fast), len(slow)))
    return float(fast.max()), float(slow.min())


def default_vgrid(ctx, n=9):
    """The usable VCTRL range, n points: VLO to VDD - VHI_MARGIN, inside the bias's clamps."""
    v_fast, v_slow = clamp_levels(ctx)
    return np.linspace(max(VLO, v_fast + CLAMP_GAP), min(ctx.vdd - VHI_MARGIN, v_slow - CLAMP_GAP), n)


def _grid(vgrid):
    v = np.sort(np.asarray(vgrid, dtype=float))
    if v.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
        raise ValueError("vgrid: needs two or more distinct finite VCTRL values")
    return v


def _bits(code):
    if not 0 <= int(code) <= 63:
        raise ValueError("CPC code %r outside 0..63" % (code,))
    return ["hi" if (int(code) >> i) & 1 else "0" for i in range(6)]


# operating points: gmin stepping from the start (a first direct Newton step met a singular matrix
# at the bias's clamp comparators; source stepping failed at ss_cold), in the edge decks too, their
# PFD held in reset (T_PFD_EN)
OP_GMIN = " noopiter"


def _head(ctx, title, op=OP_GMIN):
    return ("* %s\n%s.option rshunt=1e9 itl1=500%s\nVdd vdd 0 {vdd}\nVhi hi 0 {vdd}\n"
            % (title, ctx.incl(), op))


def _vsweep(v):
    """VCTRL at node vc swept over v exactly: .dc Vidx 0 n-1 1."""
    pts = ", ".join("%d, %.6g" % (k, x) for k, x in enumerate(v))
    return ("Vidx idx 0 0\nBvc vc 0 V = pwl(v(idx), %s)\n" % pts,
            ".dc Vidx 0 %d 1\n" % (len(v) - 1))


def _wr(name, vecs):
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata %s.dat %s\n"
            % (name, " ".join(vecs)))


def _col(data, key, name):
    if key not in data:
        raise ngrun.SimError("%s: no vector %s in its data" % (name, key))
    y = data[key]
    if not np.all(np.isfinite(y)):
        raise ngrun.SimError("%s: %s is not finite" % (name, key))
    return y


def _nodesets(ctx, name, body, v):
    """Every node's voltage at each VCTRL of v (node vc), from one .dc sweep of body: as
    .nodeset lines, an operating point without gmin stepping (the loads' amplifiers and the
    balanced ring took a second each from scratch)."""
    src, dc = _vsweep(v)
    ctx.run(name, body + src + dc + ".control\nrun\n" + _wr(name, ["all"]) + ".endc\n.end\n")
    d = ctx.data(name)
    nodes = [k for k in d if "#" not in k and k not in ("time", "v-sweep", "idx", "vc")]
    if len(d["time"]) != len(v):
        raise ngrun.SimError("%s: %d points of %d" % (name, len(d["time"]), len(v)))
    return [".nodeset " + "\n+ ".join(" ".join("v(%s)=%.6g" % (n, d[n][k]) for n in nodes[i:i + 8])
                                      for i in range(0, len(nodes), 8)) + "\n"
            for k in range(len(v))]


def bias_dc(ctx, vgrid, name="bias_dc"):
    """VBP and VBN against VCTRL, the bias alone."""
    v = _grid(vgrid)
    src, dc = _vsweep(v)
    deck = _head(ctx, "bias: VBP and VBN against VCTRL") + src
    deck += "Ven en 0 {vdd}\nXb vc en vbp vbn vdd 0 bias\n"
    deck += dc + ".control\nrun\n" + _wr(name, ["v(vc)", "v(vbp)", "v(vbn)"]) + ".endc\n.end\n"
    ctx.run(name, deck)
    d = ctx.data(name)
    out = {"vctrl": v, "vbp": _col(d, "v(vbp)", name), "vbn": _col(d, "v(vbn)", name)}
    if len(out["vbp"]) != len(v):
        raise ngrun.SimError("%s: %d points of %d" % (name, len(out["vbp"]), len(v)))
    return out


def bias(ctx, vgrid):
    """VBP, VBN against VCTRL; gm_b and the capacitance on VBP, C on VCTRL, as loaded in the loop."""
    v = _grid(vgrid)

    # VBP and VCTRL loaded as in spice/pll.sp: ring (band 0, balanced), idle pump and injection
    # with FL_EN = 1, lf (C1, C2), wiring; VCTRL held through L_HOLD, so C1 holds it above 1 kHz.
    body = _head(ctx, "bias: admittance at VBP and VCTRL in the loop", op="")
    body += "Lc vc vctrl %g\nVen en 0 {vdd}\n" % L_HOLD
    body += "Xb vctrl en vbp vbn vdd 0 bias\n"
    body += "Xr vbp vbn 0 0 0 op on vdd 0 ring\nCop op 0 1f\nCon on 0 1f\n"
    body += "Xcp 0 hi 0 hi %s vbn vctrl vbp vdd 0 cp\n" % " ".join(_bits(16))
    body += "Xlf vctrl vbp 0 vdd 0 lf\n"
    body += "Xil 0 0 hi vbp vbn vctrl vdd 0 ilock\n"
    body += "Cw_vbn vbn 0 {cwire}\nCw_vctrl vctrl 0 {cwire}\nCw_vbp vbp 0 {cwire}\n"
    body += "Iap 0 vbp dc 0 ac 1\nIac 0 vctrl dc 0 ac 0\n"
    out, ns = ngrun.side_by_side(
        lambda: bias_dc(ctx, v),
        lambda: _nodesets(ctx, "bias_ns", body.replace("itl1=500", "itl1=500" + OP_GMIN), v))
    keys = ("gm_b", "c_vbp", "f_vbp", "gm_b_dc", "c_vctrl", "g_vctrl")
    res = {k: np.zeros(len(v)) for k in keys}

    def ac(k):
        deck = body + "Vc vc 0 %.6g\n" % v[k] + ns[k] + ".control\n"
        deck += "ac dec 10 1e5 1e11\nlet yr = real(1/v(vbp))\nlet yi = imag(1/v(vbp))\n"
        deck += _wr("bias_vbp_%d" % k, ["yr", "yi"])
        deck += "alter @iap[acmag] = 0\nalter @iac[acmag] = 1\nac dec 10 1e5 1e11\n"
        deck += "let yr = real(1/v(vctrl))\nlet yi = imag(1/v(vctrl))\n"
        deck += _wr("bias_vctrl_%d" % k, ["yr", "yi"]) + ".endc\n.end\n"
        ctx.run("bias_ac_%d" % k, deck)
    ngrun.side_by_side(*(lambda k=k: ac(k) for k in range(len(v))))
    for k in range(len(v)):
        name = "bias_vbp_%d" % k
        a = ctx.data(name)
        f = a["time"]
        w = 2 * np.pi * f
        yr, yi = _col(a, "yr", name), _col(a, "yi", name)
        # VBP's own pole: where the capacitive part equals the conductance
        r = yi / yr
        j = np.nonzero((r[:-1] < 1) & (r[1:] >= 1))[0]
        if len(j) == 0:
            raise ngrun.SimError("%s: no pole of VBP between %.3g and %.3g Hz" % (name, f[0], f[-1]))
        j = j[0]
        fp = float(np.exp(np.interp(0.0, np.log(r[j:j + 2]), np.log(f[j:j + 2]))))
        res["f_vbp"][k] = fp
        res["gm_b"][k] = np.interp(np.log(fp), np.log(f), yr)
        res["c_vbp"][k] = np.interp(np.log(fp), np.log(f), yi / w)
        res["gm_b_dc"][k] = yr[0]
        # C on VCTRL at 10 MHz, about the loop's bandwidth
        name = "bias_vctrl_%d" % k
        a = ctx.data(name)
        if len(a["time"]) != len(f):
            raise ngrun.SimError("%s: %d frequencies of %d" % (name, len(a["time"]), len(f)))
        cr, ci = _col(a, "yr", name), _col(a, "yi", name)
        res["c_vctrl"][k] = np.interp(np.log(1e7), np.log(f), ci / w)
        res["g_vctrl"][k] = np.interp(np.log(1e7), np.log(f), cr)
    out.update(res)
    return out


def _held_vbp(ctx, v):
    """Bias at node vc; vbph follows its VBP (the replica level) without loading it."""
    return "Ven en 0 {vdd}\nXb vc en vbpb vbn vdd 0 bias\nEhold vbph 0 vbpb 0 1\n"


def pump(ctx, codes, vgrid, match_code=None):
    """Main pump I_up, I_dn per CPC code and resistor pump I2_up, I2_dn against VCTRL; v_match."""
    v = _grid(vgrid)
    codes = sorted(set(int(c) for c in codes))
    if not codes:
        raise ValueError("pump: no CPC codes")
    if match_code is None:
        match_code = codes[0]          # the N = 16 code is the band's smallest
    if match_code not in codes:
        codes = sorted(codes + [int(match_code)])
    src, dc = _vsweep(v)
    deck = _head(ctx, "pump: main and resistor pump currents held on, codes %s"
                 % " ".join(str(c) for c in codes)) + src + _held_vbp(ctx, v[0])
    # A pump held on leaves its dummy node one-sided, and the replica amplifier trims its
    # source against that: the DN pump's trims (VPC, VPB2) are held at an idle twin's.
    vecs = []
    for c in codes:
        b = " ".join(_bits(c))
        deck += "Xcp_i%d 0 hi 0 hi %s vbn vc vbph vdd 0 cp\n" % (c, b)
        for pol, drive in (("u", "hi 0 0 hi"), ("d", "0 hi hi 0")):
            tag = "%s%d" % (pol, c)
            deck += "Vc_%s c_%s vc 0\nVp_%s p_%s vbph 0\n" % (tag, tag, tag, tag)
            deck += "Xcp_%s %s %s vbn c_%s p_%s vdd 0 cp\n" % (tag, drive, b, tag, tag)
            vecs += ["i(vc_%s)" % tag, "i(vp_%s)" % tag]
        deck += "Et1_%d xcp_d%d.vpc 0 xcp_i%d.vpc 0 1\n" % (c, c, c)
        deck += "Et2_%d xcp_d%d.vpb2 0 xcp_i%d.vpb2 0 1\n" % (c, c, c)
    deck += dc + ".control\nrun\n" + _wr("pump_dc", vecs) + ".endc\n.end\n"
    ctx.run("pump_dc", deck)
    a = ctx.data("pump_dc")
    if len(a["time"]) != len(v):
        raise ngrun.SimError("pump_dc: %d points of %d" % (len(a["time"]), len(v)))
    # i(V) > 0: sourced into the pin
    i_up = {c: -_col(a, "i(vc_u%d)" % c, "pump_dc") for c in codes}
    i_dn = {c: _col(a, "i(vc_d%d)" % c, "pump_dc") for c in codes}
    i2u = np.array([-_col(a, "i(vp_u%d)" % c, "pump_dc") for c in codes])
    i2d = np.array([_col(a, "i(vp_d%d)" % c, "pump_dc") for c in codes])
    mism = {c: np.abs(i_up[c] - i_dn[c]) / (0.5 * (i_up[c] + i_dn[c])) for c in codes}
    return {"vctrl": v, "codes": codes, "i_up": i_up, "i_dn": i_dn,
            "i2_up": i2u.mean(axis=0), "i2_dn": i2d.mean(axis=0),
            "mismatch": mism, "match_code": int(match_code),
            "v_match": match_range(v, mism[match_code]),
            "v_match_by_code": {c: match_range(v, mism[c]) for c in codes}}


def match_range(v, mism, tol=MATCH_TOL):
    """(lo, hi): the longest run of v with mism <= tol, ends interpolated; NaN if none."""
    ok = np.asarray(mism) <= tol
    best, run0 = None, None
    for k in range(len(v) + 1):
        if k < len(v) and ok[k]:
            run0 = k if run0 is None else run0
        elif run0 is not None:
            if best is None or k - run0 > best[1] - best[0]:
                best = (run0, k)
            run0 = None
    if best is None:
        return (float("nan"), float("nan"))
    a, b = best[0], best[1] - 1

    def edge(i_in, i_out):
        m0, m1 = mism[i_in], mism[i_out]
        return float(v[i_in] + (tol - m0) / (m1 - m0) * (v[i_out] - v[i_in]))
    lo = edge(a, a - 1) if a > 0 else float(v[0])
    hi = edge(b, b + 1) if b < len(v) - 1 else float(v[-1])
    return (lo, hi)


def ilock(ctx, vgrid):
    """I_LOCK onto VCTRL and I_LOCK2 into VBP, SPU or SPD held on, FL_EN = 1."""
    v = _grid(vgrid)
    src, dc = _vsweep(v)
    deck = _head(ctx, "ilock: injection currents, SPU or SPD held on") + src + _held_vbp(ctx, v[0])
    # the sources' amplifier matches an always-on replica branch, so DC serves
    vecs = []
    for tag, drive in (("u", "hi 0"), ("d", "0 hi")):
        deck += "Vc_%s c_%s vc 0\nVp_%s p_%s vbph 0\n" % (tag, tag, tag, tag)
        deck += "Xil_%s %s hi p_%s vbn c_%s vdd 0 ilock\n" % (tag, drive, tag, tag)
        vecs += ["i(vc_%s)" % tag, "i(vp_%s)" % tag]
    deck += dc + ".control\nrun\n" + _wr("ilock_dc", vecs) + ".endc\n.end\n"
    ctx.run("ilock_dc", deck)
    a = ctx.data("ilock_dc")
    out = {"vctrl": v,
           "il_up": -_col(a, "i(vc_u)", "ilock_dc"), "il_dn": _col(a, "i(vc_d)", "ilock_dc"),
           "il2_up": -_col(a, "i(vp_u)", "ilock_dc"), "il2_dn": _col(a, "i(vp_d)", "ilock_dc")}
    if len(out["il_up"]) != len(v):
        raise ngrun.SimError("ilock_dc: %d points of %d" % (len(out["il_up"]), len(v)))
    return out


def _bias_point(ctx, vctrl):
    """VBP and VBN of the bias at one VCTRL (DC)."""
    d = bias_dc(ctx, [vctrl - 0.01, vctrl], name="bias_pt")
    return float(d["vbp"][-1]), float(d["vbn"][-1])


def _edge_run(ctx, name, build):
    """An edge deck (build(step) -> deck, tend) at STEP_EDGE."""
    deck, tend = build(STEP_EDGE)
    ctx.run(name, deck, tend=tend)


def _edge_deck(ctx, title, errs, vctrl, code, step=STEP_EDGE):
    """pfd driving cp, win and ilock as in spice/pll.sp; REF and FB through two inverters each
    (FB as the divider's output buffer), FB edge k at REF edge k + errs[k]; VCTRL, VBP, VBN
    held at the bias's levels."""
    vdd = ctx.vdd
    n = len(errs)
    vbp, vbn = _bias_point(ctx, vctrl)
    deck = _head(ctx, title)
    deck += "Vc vctrl 0 %.6g\nVbp vbp 0 %.6g\nVbn vbn 0 %.6g\nVen en 0 {vdd}\n" % (vctrl, vbp, vbn)
    # PFD in reset for the operating point, released with REF low: enabled, its flip-flops came
    # out half set and the op failed by one stepping method or another (tt, ff, ff passives 1.2)
    deck += "Venp enp 0 pulse(0 {vdd} %g 20p 20p 1 2)\n" % T_PFD_EN
    deck += "Vrefi refi 0 pulse(0 {vdd} %g 20p 20p %g %g)\n" % (T_EDGE, T_EDGE / 2 - 20e-12, T_EDGE)
    pts = ["0 0"]
    for k, e in enumerate(errs):
        t = (k + 1) * T_EDGE + e
        pts += ["%.6g 0" % t, "%.6g %.4g" % (t + 20e-12, vdd),
                "%.6g %.4g" % (t + 250e-12, vdd), "%.6g 0" % (t + 270e-12)]
    deck += "Vfbi fbi 0 pwl(%s)\n" % " ".join(pts)
    for s in ("ref", "fb"):
        deck += ("N%s1p %s1 %si vdd vdd pmos_lvt nfin=1 l=21n\nN%s1n %s1 %si 0 0 nmos_lvt nfin=1 l=21n\n"
                 "N%s2p %s %s1 vdd vdd pmos_lvt nfin=3 l=21n\nN%s2n %s %s1 0 0 nmos_lvt nfin=3 l=21n\n"
                 "C%s1 %s1 0 {cwire}\nCw_%s %s 0 {cwire}\n" % ((s,) * 16))
    deck += "Xpfd ref fb enp up upb dn dnb vdd 0 pfd\n"
    deck += "Xcp up upb dn dnb %s vbn vctrl vbp vdd 0 cp\n" % " ".join(_bits(code))
    deck += "Xwin ref up dn en inw outl spu spd vdd 0 win\n"
    deck += "Xil spu spd en vbp vbn vctrl vdd 0 ilock\n"
    deck += "Ci inw 0 1f\nCo outl 0 1f\n"
    for net in ("up", "upb", "dn", "dnb", "spu", "spd"):
        deck += "Cw_%s %s 0 {cwire}\n" % (net, net)
    # idle logic levels: with cp's drivers (K1) and ilock's gating (K5) the operating point failed
    # at tt by every stepping method without them
    deck += (".nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd} v(spu)=0 v(spd)=0 v(ref1)={vdd}"
             " v(ref)=0 v(fb1)={vdd} v(fb)=0\n")
    tend = (n + 0.95) * T_EDGE
    deck += ".option method=trap\n.tran 1p %.6g 0 %g\n" % (tend, step)
    deck += ".control\nrun\n"
    return deck, tend


def _pulses(t, y, level):
    """(rise, fall) pairs of y above level."""
    r, f = ngrun.edges(t, y, level, True), ngrun.edges(t, y, level, False)
    return [(a, f[f > a][0]) for a in r if np.any(f > a)]


def _cycles(t, y, level, n):
    """Per REF cycle k = 1..n (rows 0..n-1): width above level of the pulses of y starting in it,
    the first rise, and the peak of y about the cycle's REF edge."""
    out = np.zeros((n, 3))
    for a, b in _pulses(t, y, level):
        k = int(np.floor(a / T_EDGE + 0.5))
        if 1 <= k <= n:
            out[k - 1, 0] += b - a
            out[k - 1, 1] = a if out[k - 1, 1] == 0 else out[k - 1, 1]
    for k in range(1, n + 1):
        sel = (t > (k - 0.45) * T_EDGE) & (t < (k + 0.45) * T_EDGE)
        out[k - 1, 2] = y[sel].max()
    return out


def _edge_err(t, a, n, name, vh):
    ref = ngrun.edges(t, _col(a, "v(ref)", name), vh)
    fb = ngrun.edges(t, _col(a, "v(fb)", name), vh)
    if len(ref) < n or len(fb) < n:
        raise ngrun.SimError("%s: %d REF and %d FB edges of %d" % (name, len(ref), len(fb), n))
    return ref[:n], fb[:n]


def pfd(ctx, vctrl=None, code=16):
    """t_rst: UP and DN width at zero phase error; the REF to UP and FB to DN delays."""
    vctrl = V_EDGE * ctx.vdd if vctrl is None else vctrl
    errs = [0.0, 0.0]
    def build(step):
        deck, tend = _edge_deck(ctx, "pfd: reset delay at zero phase error", errs, vctrl, code, step)
        return deck + _wr("pfd", ["v(ref)", "v(fb)", "v(up)", "v(dn)"]) + ".endc\n.end\n", tend
    _edge_run(ctx, "pfd", build)
    a = ctx.data("pfd")
    t, vh = a["time"], ctx.vdd / 2
    n = len(errs)
    ref, fb = _edge_err(t, a, n, "pfd", vh)
    up = _cycles(t, _col(a, "v(up)", "pfd"), vh, n)
    dn = _cycles(t, _col(a, "v(dn)", "pfd"), vh, n)
    # first cycle left out: the PFD's operating point may hold both flip-flops set
    z = slice(1, n)
    if np.any(up[z, 0] == 0) or np.any(dn[z, 0] == 0):
        raise ngrun.SimError("pfd: an UP or DN pulse is missing (UP %s, DN %s ps)"
                             % (np.round(up[:, 0] * 1e12, 1), np.round(dn[:, 0] * 1e12, 1)))
    e = fb - ref
    t_up0 = float(np.mean(up[z, 0] - np.maximum(e[z], 0)))
    t_dn0 = float(np.mean(dn[z, 0] - np.maximum(-e[z], 0)))
    return {"t_rst": 0.5 * (t_up0 + t_dn0), "t_up0": t_up0, "t_dn0": t_dn0,
            "d_up": float(np.mean(up[z, 1] - ref[z])), "d_dn": float(np.mean(dn[z, 1] - fb[z])),
            "err": e[z], "up_width": up[z, 0], "dn_width": dn[z, 0]}


def _onset(e, peak, level):
    """Smallest |e| where the injection pulse's peak crosses level (linear between errors)."""
    o = np.argsort(np.abs(e))
    x, y = np.abs(e)[o], peak[o]
    j = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    if len(j) == 0:
        return float("nan")
    j = j[0]
    return float(x[j] + (level - y[j]) / (y[j + 1] - y[j]) * (x[j + 1] - x[j]))


def win(ctx, vctrl=None, code=16, errs=WIN_ERRS):
    """t_win: the error at which SPU (SPD) begins; INW against error; the injection widths."""
    vctrl = V_EDGE * ctx.vdd if vctrl is None else vctrl
    errs = [0.0] + list(errs)
    def build(step):
        deck, tend = _edge_deck(ctx, "win: injection and INW against phase error", errs, vctrl,
                                code, step)
        return deck + _wr("win", ["v(ref)", "v(fb)", "v(spu)", "v(spd)", "v(inw)"]) + \
            ".endc\n.end\n", tend
    _edge_run(ctx, "win", build)
    a = ctx.data("win")
    t, vh = a["time"], ctx.vdd / 2
    n = len(errs)
    ref, fb = _edge_err(t, a, n, "win", vh)
    e = (fb - ref)[1:]
    spu = _cycles(t, _col(a, "v(spu)", "win"), vh, n)[1:]
    spd = _cycles(t, _col(a, "v(spd)", "win"), vh, n)[1:]
    # INW of a cycle: latched at REF's falling edge, read just before the next rising edge
    inw = (np.interp(ref + 0.9 * T_EDGE, t, _col(a, "v(inw)", "win")) > vh)[1:]
    pos, neg = e > 0, e < 0
    t_up = _onset(e[pos], spu[pos, 2], vh)
    t_dn = _onset(e[neg], spd[neg, 2], vh)
    if not (np.isfinite(t_up) and np.isfinite(t_dn)):
        raise ngrun.SimError("win: no onset of SPU (%s) or SPD (%s) over the errors %s ps"
                             % (t_up, t_dn, np.round(e * 1e12)))

    def line(sel, width):
        # widths well past the onset: |e| - t_win_lin with slope about 1
        if np.count_nonzero(sel) < 2:
            return float("nan"), float("nan")
        slope, icpt = np.polyfit(np.abs(e[sel]), width[sel], 1)
        return float(-icpt / slope), float(slope)

    def inw_edge(sel):
        # between the largest |e| still in the window and the smallest out of it
        x, f = np.abs(e[sel]), inw[sel]
        if not (f.any() and (~f).any()):
            return float("nan")
        return 0.5 * (x[f].max() + x[~f].min())
    lin_up, s_up = line(pos & (e > t_up + LIN_PAST), spu[:, 0])
    lin_dn, s_dn = line(neg & (-e > t_dn + LIN_PAST), spd[:, 0])
    return {"t_win": 0.5 * (t_up + t_dn), "t_win_up": t_up, "t_win_dn": t_dn,
            "t_win_lin": 0.5 * (lin_up + lin_dn), "slope_up": s_up, "slope_dn": s_dn,
            "t_inw_up": inw_edge(pos), "t_inw_dn": inw_edge(neg),
            "err": e, "spu_width": spu[:, 0], "spd_width": spd[:, 0],
            "spu_peak": spu[:, 2], "spd_peak": spd[:, 2], "inw": inw.astype(float)}


def measure_all(ctx, codes, vgrid=None):
    """Every block at this corner, as make_loop takes them; cpu_s: ngspice CPU seconds a block."""
    v = default_vgrid(ctx) if vgrid is None else vgrid

    def metered(*named):
        # the blocks' decks one after the other, each block's CPU on its own meter
        out = []
        for name, fn in named:
            with ngrun.Meter() as m:
                out.append((name, fn(), m.cpu))
        return out
    # side by side; pfd and win one after the other, as both run bias_pt (the longest first)
    res = ngrun.side_by_side(lambda: metered(("pfd", lambda: pfd(ctx)), ("win", lambda: win(ctx))),
                             lambda: metered(("pump", lambda: pump(ctx, codes, v))),
                             lambda: metered(("bias", lambda: bias(ctx, v))),
                             lambda: metered(("ilock", lambda: ilock(ctx, v))))
    got = {name: (x, c) for part in res for name, x, c in part}
    out = {name: got[name][0] for name in ("pump", "ilock", "bias", "pfd", "win")}
    out["cpu_s"] = {name: got[name][1] for name in ("pump", "ilock", "bias", "pfd", "win")}
    return out

"""The ring through bias and lf at one corner: V_PRE, f(VCTRL) and K_VBP per band."""
import numpy as np

from model.ctx import ngrun
from model import measure_blocks

VLO = 0.15            # usable VCTRL range, fast end
VHI_MARGIN = 0.22     # slow end = VDD - 0.22 (the ring bench's)
DV_KVBP = 0.025       # VBP step for K_VBP, VBN held
LEVELS = (-0.10, -0.05, 0.0, 0.05, 0.10)  # VCTRL around V_PRE: f with VBP, VBN following
K_LEVELS = (-0.05, 0.0, 0.05)             # and K_VBP there, VBN held
DVBP_SWEEP = (-0.3, -0.2, -0.1, 0.1, 0.2, 0.3)   # VBP alone at V_PRE: the monotonic window (A1)
SPP = 50              # trap steps a period
# longest step, set from band 7's preset frequency (the devices' speed) as the ring bench's, 2.7 ps
# at 6.2 GHz: 4.7 ps stopped at tt, 4.2 ps at ff, 6.4 ps at ss_cold; 3.0..3.8 ps ran at tt
STEP_REF, F7_REF = 2.7e-12, 6.2e9
STEP_LIM = (1.5e-12, 3.2e-12)
T_EDGE = 30e-12       # source edges between segments
T_SETTLE = 0.3e-9     # after a change, plus one period
NPER = 3              # periods measured a segment, at the estimate
KV_LOG = 4.5          # d ln f / d VCTRL (1/V), for segment lengths only
LOAD = ("Xo1 op on ck1 vdd 0 obuf\nXo2 op on ck2 vdd 0 obuf\nCck1 ck1 0 20f\nCck2 ck2 0 2f\n")


def vpre(ctx):
    """lf's preset level: PRESET = 1, VCTRL on C1 alone."""
    d = ("* V_PRE of lf\n" + ctx.incl() +
         "Vdd vdd 0 {vdd}\nVpr pr 0 {vdd}\nVvbp vbp 0 %.4f\nXlf vc vbp pr vdd 0 lf\n" % (ctx.vdd / 2) +
         ".control\nop\nprint v(vc)\n.endc\n.end\n")
    log = ctx.run("vpre", d)
    v = _get(log, "v(vc)")
    if v is None:
        raise ngrun.SimError("vpre: no V_PRE in the log")
    return v


def bias_dc(ctx):
    """VBP and VBN of the bias against VCTRL over the usable range (a .dc sweep)."""
    vhi = ctx.vdd - VHI_MARGIN
    d = ("* bias against VCTRL\n" + ctx.incl() +
         "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.4f\nXb vc en vbp vbn vdd 0 bias\n" % VLO +
         # starting guess: the -40 C operating point fails without it
         ".nodeset v(xb.x)=%.4f v(vbp)=%.4f v(vbn)=0.5 v(xb.y)=0.3\n" % (VLO, VLO) +
         ".nodeset v(xb.oh)=%.4f v(xb.ohb)=0 v(xb.ol)=0 v(xb.olb)=%.4f\n" % (ctx.vdd, ctx.vdd) +
         ".option rshunt=1e9 itl1=500 itl2=200\n"
         ".control\ndc Vc %.4f %.4f 0.005\nset wr_singlescale\nset wr_vecnames\n"
         "wrdata bias_dc.dat v(vbp) v(vbn)\n.endc\n.end\n" % (VLO, vhi))
    ctx.run("bias_dc", d)
    w = ctx.data("bias_dc")
    v = w.get("v-sweep", w["time"])
    return dict(vctrl=np.asarray(v), vbp=w["v(vbp)"], vbn=w["v(vbn)"])


def vbp_excursion(ctx, v, i_push):
    """VBP's excursion from its replica level with i_push forced out of and into VBP (the pumps'
    and I_LOCK2's whole current), bias at VCTRL = v: the window the loop can drive VBP over."""
    def one(name, src):
        d = ("* VBP with current forced\n" + ctx.incl() +
             "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.4f\nXb vc en vbp vbn vdd 0 bias\n%s\n" % (v, src) +
             ".nodeset v(xb.x)=%.4f v(vbp)=%.4f v(vbn)=0.4 v(xb.y)=0.3\n" % (v, v) +
             ".option rshunt=1e9 itl1=500\n.control\nop\nprint v(vbp)\n.endc\n.end\n")
        x = _get(ctx.run(name, d), "v(vbp)")
        if x is None:
            raise ngrun.SimError("%s: no VBP in the log" % name)
        return x
    out = ngrun.side_by_side(*(lambda a=a: one(*a) for a in (
        ("vbp_lo", "Ip vbp 0 dc %.4g" % i_push), ("vbp_0", ""), ("vbp_hi", "Ip 0 vbp dc %.4g" % i_push))))
    return out[0] - out[1], out[2] - out[1]


def ring_cin(ctx, band, vbp, vbn, f_ac=100e6):
    """The ring's capacitance on VBP and on VBN (.ac at its operating point, both obuf loads)."""
    out = []
    for node in ("vbp", "vbn"):
        d = ("* ring input capacitance on %s\n" % node + ctx.incl() + "Vdd vdd 0 {vdd}\n" +
             "Vb0 b0 0 %g\nVb1 b1 0 %g\nVb2 b2 0 %g\n" % tuple(ctx.vdd * ((band >> k) & 1) for k in range(3)) +
             "Vvbp vbp 0 dc %.5f %s\nVvbn vbn 0 dc %.5f %s\n" % (vbp, "ac 1" if node == "vbp" else "",
                                                              vbn, "ac 1" if node == "vbn" else "") +
             "Xr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD +
             ".option rshunt=1e9 itl1=500\n.control\nac lin 1 %g %g\n" % (f_ac, f_ac) +
             "let c = -imag(i(v%s))/(2*3.14159265*%g)\nprint c\n.endc\n.end\n" % (node, f_ac))
        c = _get(ctx.run("cin_" + node, d), "c")
        if c is None or not c > 0:
            raise ngrun.SimError("cin_%s: no capacitance in the log" % node)
        out.append(c)
    return tuple(out)


def _get(log, key):
    import re
    m = re.search(r"^%s\s*=\s*([0-9.eE+-]+)" % re.escape(key), log, re.M)
    return float(m.group(1)) if m else None


def _segments_deck(ctx, title, segs, fmax):
    """Ring + both obuf loads, VBP, VBN and the band from piecewise-linear sources, one segment
    after the other. segs: (band, vbp, vbn, length)."""
    t, pts = 0.0, {"vbp": [], "vbn": [], "b0": [], "b1": [], "b2": []}
    bounds = []
    for k, (b, vbp, vbn, dur) in enumerate(segs):
        vals = {"vbp": vbp, "vbn": vbn, "b0": ctx.vdd * (b & 1), "b1": ctx.vdd * ((b >> 1) & 1),
                "b2": ctx.vdd * ((b >> 2) & 1)}
        for n, v in vals.items():
            pts[n].append((t if k == 0 else t + T_EDGE, v))
        bounds.append((t, t + dur))
        t += dur
        for n, v in vals.items():
            pts[n].append((t, v))
    d = "* %s\n" % title + ctx.incl() + "Vdd vdd 0 {vdd}\n"
    for n, p in pts.items():
        d += "V%s %s 0 pwl(%s)\n" % (n, n, " ".join("%.6g %.6g" % tv for tv in p))
    d += "Xr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Ik op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    if ctx.ring_step is None:
        raise ngrun.SimError("%s: no longest step set (measure_ring.presets sets it)" % title)
    step = min(1.0 / (SPP * fmax), ctx.ring_step)
    d += ".option method=trap rshunt=1e9 itl1=500\n.tran %.4g %.6g 0 %.4g\n" % (step, t, step)
    d += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata %s.dat v(op) v(on)\n.endc\n.end\n" % title
    return d, bounds, t


def _run_segments(ctx, name, segs, fmax):
    """f of every segment (Hz; 0 where fewer than two whole periods came)."""
    deck, bounds, tend = _segments_deck(ctx, name, segs, fmax)
    ctx.run(name, deck, tend=tend)
    w = ctx.data(name)
    t, x = w["time"], w["v(op)"] - w["v(on)"]
    tc = ngrun.edges(t, x, 0.0)
    out = []
    for (b, vbp, vbn, dur), (t0, t1) in zip(segs, bounds):
        c = tc[(tc > t0 + T_EDGE + T_SETTLE) & (tc <= t1)]
        if len(c) >= 3:
            c = c[1:]                  # one period to settle
        out.append((len(c) - 1) / (c[-1] - c[0]) if len(c) >= 3 else 0.0)
    return np.array(out)


def _seg_len(fest):
    return T_EDGE + T_SETTLE + (NPER + 1.3) / fest


def presets(ctx, v_pre, bias):
    """f(V_PRE) of every band (band search's count, as the logic will see it): bands 7 and 0
    first, for the corner's speed, then the six between, sized from them."""
    vbp = float(np.interp(v_pre, bias["vctrl"], bias["vbp"]))
    vbn = float(np.interp(v_pre, bias["vctrl"], bias["vbn"]))
    # first pass: 50 steps a period to 12 GHz; band 7 held 2.5 ns, band 0 7 ns (3 periods to 0.5 GHz)
    ctx.ring_step = 1.0 / (SPP * 12e9)
    f07 = _run_segments(ctx, "presets07", [(7, vbp, vbn, 2.5e-9), (0, vbp, vbn, 7e-9)], 12e9)
    if np.any(f07 <= 0):
        raise ngrun.SimError("presets: the ring gave no frequency in band 7 or 0 at V_PRE (%s)" % f07)
    ctx.ring_step = min(max(STEP_REF * F7_REF / f07[0], STEP_LIM[0]), STEP_LIM[1])
    r = (f07[0] / f07[1]) ** (1.0 / 7)
    segs = [(b, vbp, vbn, _seg_len(0.8 * f07[1] * r ** b)) for b in range(6, 0, -1)]
    f = _run_segments(ctx, "presets", segs, 1.1 * f07[1] * r ** 6)
    if np.any(f <= 0):
        raise ngrun.SimError("presets: the ring gave no frequency in bands %s at V_PRE"
                             % [6 - i for i in range(6) if f[i] <= 0])
    out = {7: float(f07[0]), 0: float(f07[1])}
    out.update({6 - i: float(f[i]) for i in range(6)})
    return out, vbp, vbn


def band_curves(ctx, v_pre, bias, band, f_pre, lims=None):
    """One band: f with VBN and VBP following VCTRL, and K_VBP with VBN held, in one transient;
    VCTRL kept inside lims (the usable range between the clamps) where given."""
    vlo, vhi = lims if lims is not None else (VLO, ctx.vdd - VHI_MARGIN)
    vs = sorted(set(min(max(v_pre + dv, vlo), vhi) for dv in LEVELS))
    kls = sorted(set(min(max(v_pre + dv, vlo), vhi) for dv in K_LEVELS))
    at = lambda v, k: float(np.interp(v, bias["vctrl"], bias[k]))
    # low estimates: the curve bends down on the slow side
    fest = lambda v: 0.8 * f_pre * np.exp(-KV_LOG * (v - v_pre) * (1.0 if v < v_pre else 2.0))
    segs, tags = [], []
    for v in vs:
        segs.append((band, at(v, "vbp"), at(v, "vbn"), _seg_len(fest(v))))
        tags.append(("f", v, 0.0))
    for v in kls:
        for s in (+1, -1):
            segs.append((band, at(v, "vbp") + s * DV_KVBP, at(v, "vbn"), _seg_len(fest(v + s * DV_KVBP))))
            tags.append(("k", v, s * DV_KVBP))
    for dv in DVBP_SWEEP:
        segs.append((band, at(v_pre, "vbp") + dv, at(v_pre, "vbn"), _seg_len(0.4 * f_pre if dv > 0 else f_pre)))
        tags.append(("w", v_pre, dv))
    f = _run_segments(ctx, "band%d" % band, segs, 1.5 * f_pre * np.exp(-KV_LOG * (vs[0] - v_pre)))
    fv = np.array([f[i] for i, tg in enumerate(tags) if tg[0] == "f"])
    if np.any(fv <= 0):
        raise ngrun.SimError("band %d: the ring gave no frequency at VCTRL %s" %
                             (band, [round(v, 3) for v, x in zip(vs, fv) if x <= 0]))
    kv = []
    for v in kls:
        up = [f[i] for i, (k, vv, dv) in enumerate(tags) if k == "k" and vv == v and dv > 0][0]
        dn = [f[i] for i, (k, vv, dv) in enumerate(tags) if k == "k" and vv == v and dv < 0][0]
        if up <= 0 or dn <= 0:
            raise ngrun.SimError("band %d: no frequency with VBP stepped at VCTRL %.3f" % (band, v))
        kv.append((dn - up) / (2 * DV_KVBP))
    # window: around VBP's replica level, as far as f falls monotonically with VBP
    sw = sorted([(0.0, f_pre)] + [(dv, f[i]) for i, (k, v, dv) in enumerate(tags) if k == "w"])
    dv_s, f_s = np.array([x[0] for x in sw]), np.array([x[1] for x in sw])
    i0 = int(np.nonzero(dv_s == 0.0)[0][0])
    hi = i0
    while hi + 1 < len(f_s) and 0 < f_s[hi + 1] < f_s[hi]:
        hi += 1
    lo = i0
    while lo > 0 and f_s[lo - 1] > f_s[lo]:
        lo -= 1
    vs = np.array(vs)
    k_v = -np.gradient(fv, vs)
    kvs = np.interp(vs, kls, kv)
    return dict(vctrl=vs, f=fv, vbp=np.array([at(v, "vbp") for v in vs]),
                vbn=np.array([at(v, "vbn") for v in vs]), k_vbp=kvs,
                f_pre=float(f_pre), k_v_pre=float(np.interp(v_pre, vs, k_v)),
                k_vbp_pre=float(np.interp(v_pre, kls, kv)),
                dvbp=dv_s, f_dvbp=f_s, mono_window=(float(dv_s[lo]), float(dv_s[hi])))


def measure(ctx, bands_wanted, i_push=None):
    """V_PRE, every band's f(V_PRE), the curves of the bands wanted (a list, or a function of the
    presets returning one), and VBP's window with i_push forced (A) where given."""
    # independent decks side by side (ngrun.side_by_side), each in its own file as one at a time
    v_pre, bias, lims = ngrun.side_by_side(lambda: vpre(ctx), lambda: bias_dc(ctx),
                                           lambda: usable_range(ctx))
    (f_pre, vbp_pre, vbn_pre), reach = ngrun.side_by_side(
        lambda: presets(ctx, v_pre, bias), lambda: vbp_excursion(ctx, v_pre, i_push) if i_push else None)
    want = bands_wanted(f_pre) if callable(bands_wanted) else bands_wanted
    # slowest band first: its segments are the longest
    want = sorted(set(want))
    bands = dict(zip(want, ngrun.side_by_side(
        *(lambda b=b: band_curves(ctx, v_pre, bias, b, f_pre[b], lims) for b in want))))
    return dict(vdd=ctx.vdd, v_pre=v_pre, vbp_pre=vbp_pre, vbn_pre=vbn_pre, f_pre=f_pre,
                f_max=max(float(bd["f"].max()) for bd in bands.values()), bias=bias, bands=bands,
                vbp_reach=reach, dvbp_window=_window(bands, reach))


def usable_range(ctx):
    """VLO to VDD - VHI_MARGIN, kept inside the bias's VCTRL clamps as measured at this corner."""
    g = measure_blocks.default_vgrid(ctx, 2)
    return float(g[0]), float(g[-1])


def add_reach(ctx, ring, i_push):
    """VBP's reach with i_push forced, and the window it gives, into a measurement made without."""
    ring["vbp_reach"] = vbp_excursion(ctx, ring["v_pre"], i_push)
    ring["dvbp_window"] = _window(ring["bands"], ring["vbp_reach"])


def _window(bands, reach):
    """VBP's excursion the loop can reach, inside the ring's monotonic window (A1)."""
    lo = max(bd["mono_window"][0] for bd in bands.values())
    hi = min(bd["mono_window"][1] for bd in bands.values())
    if reach is not None:
        lo, hi = max(lo, reach[0]), min(hi, reach[1])
    return lo, hi



WIDE_STEP = 0.05      # V, widest VCTRL gap of a band's curve over the whole usable range


def band_wide(ctx, ring, band, lims=None):
    """One band over the whole usable VCTRL range: the measured curve (V_PRE +-0.1 V) with points
    added out to both ends, f with VBN and VBP following VCTRL and K_VBP with VBN held, in one
    transient. The curve's own points stay as measured."""
    vlo, vhi = lims if lims is not None else usable_range(ctx)
    bd = ring["bands"][band]
    vs = [float(x) for x in bd["vctrl"]]
    new = []
    if vs[0] - vlo > 1e-4:                            # fast side, vlo included
        n = int(np.ceil((vs[0] - vlo) / WIDE_STEP))
        new += [vlo + (vs[0] - vlo) * k / n for k in range(n)]
    if vhi - vs[-1] > 1e-4:                           # slow side, vhi included
        n = int(np.ceil((vhi - vs[-1]) / WIDE_STEP))
        new += [vs[-1] + (vhi - vs[-1]) * k / n for k in range(1, n + 1)]
    if not new:
        return dict(bd)
    bias = ring["bias"]
    at = lambda v, k: float(np.interp(v, bias["vctrl"], bias[k]))
    v_pre, f_pre = ring["v_pre"], bd["f_pre"]
    # low estimates, as band_curves: the curve bends down on the slow side
    fest = lambda v: 0.8 * f_pre * np.exp(-KV_LOG * (v - v_pre) * (1.0 if v < v_pre else 2.0))
    segs = []
    for v in new:
        for dv in (0.0, DV_KVBP, -DV_KVBP):
            segs.append((band, at(v, "vbp") + dv, at(v, "vbn"), _seg_len(fest(v + dv))))
    f = _run_segments(ctx, "band%d_wide" % band, segs,
                      1.5 * f_pre * np.exp(-KV_LOG * (min(new[0], vs[0]) - v_pre)))
    if np.any(f <= 0):
        raise ngrun.SimError("band %d: the ring gave no frequency over the usable range at VCTRL %s"
                             % (band, [round(v, 3) for v, x in zip(new, f[0::3]) if x <= 0]))
    fv, kv = f[0::3], (f[2::3] - f[1::3]) / (2 * DV_KVBP)
    v_all = np.array(vs + new)
    o = np.argsort(v_all)
    out = dict(bd)
    out["vctrl"] = v_all[o]
    out["f"] = np.r_[bd["f"], fv][o]
    out["k_vbp"] = np.r_[bd["k_vbp"], kv][o]
    out["vbp"] = np.array([at(v, "vbp") for v in out["vctrl"]])
    out["vbn"] = np.array([at(v, "vbn") for v in out["vctrl"]])
    return out

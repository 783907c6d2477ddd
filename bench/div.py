#!/usr/bin/env python3
"""Divider bench: every N through obuf #2 at the ring's extremes; the clock path's power."""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
from bench_time import print_bench_time  # noqa: E402

T0 = time.time()
WORK = os.environ["SIGNOFF_DIR"]
HEADER = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NETLIST = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
VDD = float(os.environ.get("SIGNOFF_VDD") or ngrun.header_param(HEADER, "vdd"))

MARGIN = 1.1            # test at 1.1 x the highest and the lowest / 1.1
NS = range(8, 17)
I_PUMP = 100e-6         # a pump's current, onto the VCTRL clamp
VGUESS_HI, VGUESS_LO = 0.14, 0.57   # the clamp's .op: VCTRL's nodeset, V and x VDD
T_SETTLE = 3e-9         # ring runs judged from here: 0.1 % over the ring's 20 ns value at tt
TOL_VCTRL = 3e-3        # VCTRL over the judged periods against the clamp's DC level
H_TE = 0.55             # longest uniform step, in obuf output edge times (4 ps at tt)
SPP = 50                # steps a period at the high end and at 4 GHz
TRAMP = 0.1e-9          # supply ramp from the all-zero state
TD = 1.1e-9             # pilot: the move to the slow clamp's bias starts here
TD_HI = 0.3e-9          # fast end and 4 GHz: first drive edge
NCROSS = 3              # ring runs: two whole periods after T_SETTLE
HI_SETTLE = 6           # judged from 2N + 6 periods after power-up (settling took up to 2N + 2)
T_SET, T_RAMP, T_HOLD = 0.2e-9, 1e-9, 3.5e-9   # high to low: edges end, bias ramps, stage rests
NPIL = 3                # pilot: periods from rest
W_PRE, W_POST = 8, 14   # low end: fine steps around each divider clock edge, in its 10-90 % times
W_CORE = 3              # finer still within this of the edge
SPP_LO = 20             # low end: steps a period between edges, and at most TMAX_LO
TMAX_LO = 250e-12       # longer quiet steps stopped runs at ss_cold (trap on stiff nodes)
RATE_LEAD = 0.2e9       # low end: obuf #2 moving faster than this (V/s) before an edge
LEAD_MARGIN, G_LEAD = 1.5, 100e-12   # from 1.5 x that lead, breakpoints every 100 ps
G_RAMP = 50e-12         # breakpoints while the drive moves from one clamp's bias to the other's
GRID = 2.5              # breakpoint spacing in longest steps (ngspice steps 0.1..0.4 of it)
TOL_V = 0.02            # state recurrence: every node that drives a gate, divider and obuf #2,
TOL_T = 2e-12           # beyond what this much timing explains on a moving node
# cell 4 toggles freely while N4 = 0 and reaches FB only through N4 (xm3's N4-O4 branch)
FREE_N4_LOW = ("xdiv.o4", "xdiv.xt4.")
FAILED = []


def log(msg):
    print("# " + msg, flush=True)


# ---- netlist ---------------------------------------------------------------------------------
def subckts():
    """name -> (ports, element lines), lower case."""
    lines = []
    for raw in open(NETLIST).read().splitlines():
        s = raw.strip()
        if not s or s[0] == "*":
            continue
        if s[0] == "+" and lines:
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
    out, cur = {}, None
    for s in lines:
        tok = s.lower().split()
        if tok[0] == ".subckt":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0] == ".ends":
            cur = None
        elif cur and tok[0][0] != ".":
            out[cur][1].append(s.lower())
    return out


def split(line):
    """(name, nets, tail) of an element line."""
    tok = line.split()
    if tok[0][0] == "x":
        k = max(i for i, t in enumerate(tok) if "=" not in t)
        return tok[0], tok[1:k], tok[k:]
    n = 4 if tok[0][0] in "nm" else 2
    return tok[0], tok[1:1 + n], tok[1 + n:]


SUBS = subckts()
for c in ("ring", "ring_stage", "bias", "lf", "obuf", "div"):
    if c not in SUBS:
        sys.exit("div bench: no subckt %s in the netlist" % c)


def ring_parts():
    """From the ring cell: stage 4 (drives OP/ON), stage 1 (loads them), the rest on OP/ON."""
    ports, body = SUBS["ring"]
    sp = SUBS["ring_stage"][0]
    op, on = ports[5], ports[6]
    drv = load = None
    rest = []
    for line in body:
        name, nets, tail = split(line)
        if name[0] == "x" and tail[0] == "ring_stage":
            pin = dict(zip(sp, nets))
            if (pin["outp"], pin["outn"]) == (op, on):
                drv = pin
            elif {pin["inp"], pin["inn"]} == {op, on}:
                load = pin
        elif op in nets or on in nets:
            rest.append(line)
    if drv is None or load is None:
        sys.exit("div bench: ring has no stage driving or loaded by OP/ON")
    inner = {n for line in rest for n in split(line)[1]} | {drv["vbf"]}
    inner -= set(ports) | {"0"}
    return drv, load, rest, sorted(inner)


DRV, LOAD, REST, INNER = ring_parts()
OB2 = ["xob2." + x for x in sorted({n for line in SUBS["obuf"][1] for n in split(line)[1]}
                                    - set(SUBS["obuf"][0]) - {"0"})]
S1_IN = "on op" if LOAD["inp"] == SUBS["ring"][0][6] else "op on"


def copy_rest(tag, p, n):
    """The ring's other elements on OP/ON, onto nets p/n; its own nets from DC sources."""
    ports = SUBS["ring"][0]
    net = {ports[0]: "vbp", ports[1]: "vbn", ports[5]: p, ports[6]: n, ports[7]: "vdr",
           ports[8]: "0", "0": "0"}
    net.update({x: "ri_" + x for x in INNER})
    out = []
    for line in REST:
        name, nets, tail = split(line)
        out.append(" ".join([name + tag] + [net[x] for x in nets] + tail))
    return "\n".join(out)


# ---- step 1: the ring at its clamp points ----------------------------------------------------
def clamp_state(tag, sink, guess):
    """Bias and lf at DC with the pump's current on the clamp: VCTRL's level and every node."""
    src = f"Ipump vctrl 0 {I_PUMP}" if sink else f"Ipump 0 vctrl {I_PUMP}"
    deck = f"""* div bench: the {tag} clamp's level
.include {HEADER}
.include {NETLIST}
.option rshunt=1e9 itl1=500 noopiter
Vdd vdd 0 {VDD}
{src}
Ven en 0 {VDD}
Vpr pr 0 0
Xbias vctrl en vbp vbn vdd 0 bias
Xlf vctrl vbp pr vdd 0 lf
.nodeset v(vctrl)={guess:.4f}
.op
.end
"""
    text = ngrun.run(WORK, "clamp_" + tag, deck)
    tab = text.split("Node")[1].split("Source")[0] if "Node" in text else ""
    ic = {m.group(1): float(m.group(2)) for m in
          re.finditer(r"^\s*([a-z][a-z0-9_.]*)\s+([-+0-9.]+e[-+]\d+)\s*$", tab, re.M)}
    ic = {k: v for k, v in ic.items() if k not in ("en", "pr", "vdd")}
    if "vbp" not in ic or "vctrl" not in ic:
        raise ngrun.SimError("clamp_%s: no operating point" % tag)
    return ic


def ring_extreme(tag, band, sink, state, step, tstop):
    """Ring, bias, lf and both obuf, the pump on the clamp; the two periods after T_SETTLE."""
    b = [(band >> k) & 1 for k in range(3)]
    src = f"Ipump vctrl 0 {I_PUMP}" if sink else f"Ipump 0 vctrl {I_PUMP}"
    s3 = [DRV["inp"], DRV["inn"]]
    vecs = ["v(op)", "v(on)", "v(vbp)", "v(vbn)", "v(vctrl)", "v(ckdiv)"] + \
        ["v(xring.%s)" % x for x in s3 + INNER]
    vdc = state["vctrl"]
    ns = " ".join(f"v({k})={v:.6g}" for k, v in state.items() if k != "vctrl")
    deck = f"""* div bench: ring at its {tag} clamp
.include {HEADER}
.include {NETLIST}
.option method=trap rshunt=1e9 itl1=500 noopiter
Vdd vdd 0 {VDD}
{src}
Ven en 0 {VDD}
Vpr pr 0 0
Vb0 b0 0 {VDD * b[0]}
Vb1 b1 0 {VDD * b[1]}
Vb2 b2 0 {VDD * b[2]}
Xbias vctrl en vbp vbn vdd 0 bias
Xlf vctrl vbp pr vdd 0 lf
Xring vbp vbn b0 b1 b2 op on vdd 0 ring
* loaded as in pll.sp
Xob1 op on ckout vdd 0 obuf
Xob2 op on ckdiv vdd 0 obuf
Cop op 0 {{cwire}}
Con on 0 {{cwire}}
Cck ckout 0 20f
* divider clock input
Cdv ckdiv 0 2f
* crossing counter from {T_SETTLE * 1e9:.1f} ns: the run ends past {NCROSS} rising crossings of OP - ON
Bu u 0 V=0.5*(1+tanh((v(op)-v(on))/0.01))
Bc 0 cnt I=u(time-{T_SETTLE:.4g})*max(ddt(v(u)),0)
Ccnt cnt 0 1
Rcnt cnt 0 1e12
* operating point with VCTRL at the clamp's own level and the outputs kicked apart.
* Hazard: a uic start from bias's node voltages kicked the clamp's wide mirrors (their devices'
* inner nodes start at 0 V) and left VCTRL 10..22 mV off the level for the whole run.
.ic v(op)={VDD} v(on)=0 v(vctrl)={vdc:.6g}
.nodeset {ns}
.tran {step:.4g} {tstop:.4g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
stop when v(cnt) > {NCROSS + 0.5}
run
wrdata {tag}.dat {" ".join(vecs)}
.endc
.end
"""
    ngrun.run(WORK, "ring_" + tag, deck, tend=tstop)
    d = ngrun.wrdata(os.path.join(WORK, tag + ".dat"))
    t = d["time"]
    tc0 = ngrun.edges(t, d["v(op)"] - d["v(on)"], 0.0)
    tc = tc0[tc0 > T_SETTLE]
    if len(tc) < NCROSS:
        raise ngrun.SimError("ring_%s: %d crossings after %.3g s in %.3g s: the ring stopped or "
                             "is too slow" % (tag, len(tc), T_SETTLE, tstop))
    a, z = tc[-3], tc[-1]
    m = (t >= a) & (t <= z)
    ext = {"f": 2 / (z - a), "p_first": tc0[1] - tc0[0], "vdc": vdc}
    for k in ("vbp", "vbn", "vctrl"):
        ext[k] = float(np.mean(d["v(%s)" % k][m]))
    ext["inner"] = {x: float(np.mean(d["v(xring.%s)" % x][m])) for x in INNER}
    ext["s3"] = shape(t[m], d["v(xring.%s)" % s3[0]][m])
    ext["op"] = shape(t[m], d["v(op)"][m])
    ext["te"] = edge_time(t[m], d["v(ckdiv)"][m])
    return ext


def shape(t, v):
    """Low and high level, mean 10-90 % rise and fall time of a periodic waveform."""
    lo, hi = float(v.min()), float(v.max())
    l1, l9 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)

    def span(start, end):
        xs, ys = ngrun.edges(t, v, start[0], start[1]), ngrun.edges(t, v, end[0], end[1])
        d = [ys[ys > x][0] - x for x in xs if np.any(ys > x)]
        return float(np.mean(d)) if d else float("nan")

    return {"lo": lo, "hi": hi, "tr": span((l1, True), (l9, True)),
            "tf": span((l9, False), (l1, False))}


# ---- the drive: a copy of stage 4 at an extreme's bias, loaded as in the ring ----------------
def trapezoid(ext, f):
    """Stage 4's input at frequency f: the ring's levels and 10-90 % edges, scaled to f."""
    per = 1 / f
    s3 = ext["s3"]
    k = ext["f"] / f
    tr, tf = s3["tr"] / 0.8 * k, s3["tf"] / 0.8 * k
    if tr + tf > 0.9 * per:
        tr, tf = tr * 0.9 * per / (tr + tf), tf * 0.9 * per / (tr + tf)
    return {"per": per, "tr": tr, "tf": tf, "pw": per / 2 - (tr + tf) / 2,
            "lo": s3["lo"], "hi": s3["hi"]}


def drive_deck(segs, s3):
    """Drive and loads. segs: (time, ext): bias and band lines at ext's values from time on,
    ramped over T_RAMP from the previous ones (from zero with the supplies at power-up);
    s3: stage 4's input corners (time, p, n)."""
    def pwl(key):
        pts = [(0.0, 0.0), (TRAMP, key(segs[0][1]))]
        for t, e in segs[1:]:
            pts += [(t, pts[-1][1]), (t + T_RAMP, key(e))]
        return "pwl(" + " ".join("%.9g %.6g" % p for p in pts) + ")"

    def src(name, pts):
        rows = ["%.9g %.6g" % p for p in pts]
        return f"{name} 0 pwl(" + "\n+ ".join(" ".join(rows[i:i + 6])
                                              for i in range(0, len(rows), 6)) + ")"

    inner = "\n".join(f"Vri_{x} ri_{x} 0 {pwl(lambda e, x=x: e['inner'][x])}" for x in INNER)
    return f"""Vdr vdr 0 pwl(0 0 {TRAMP:.4g} {VDD})
Vbp vbp 0 {pwl(lambda e: e["vbp"])}
Vbn vbn 0 {pwl(lambda e: e["vbn"])}
{inner}
* stage 4's inputs: the ring's levels and edges at this extreme, edges scaled to the frequency
{src("Vs3p s3p", [(0.0, s3[0][1])] + [(t, p) for t, p, n in s3])}
{src("Vs3n s3n", [(0.0, s3[0][2])] + [(t, n) for t, p, n in s3])}
Xs4 s3p s3n op on vbp vbn ri_{DRV["vbf"]} vdr 0 ring_stage
{copy_rest("a", "op", "on")}
* stage 1 on OP/ON, its outputs loaded alike
Xs1 {S1_IN} s1p s1n vbp vbn ri_{DRV["vbf"]} vdr 0 ring_stage
{copy_rest("b", "s1p", "s1n")}
Cop op 0 {{cwire}}
Con on 0 {{cwire}}
Xob1 op on ckout vdo1 0 obuf
Cck ckout 0 20f
Xob2 op on ckdiv vdo2 0 obuf
Cckd ckdiv 0 {{cwire}}
Vdo1 vdo1 0 pwl(0 0 {TRAMP:.4g} {VDD})
Vdo2 vdo2 0 pwl(0 0 {TRAMP:.4g} {VDD})
Vddd vddd 0 pwl(0 0 {TRAMP:.4g} {VDD})
"""


def rest(e0):
    """Initial conditions of the drive at rest, stage 4's input low."""
    return (f"v(op)={e0['op']['lo']:.6g} v(on)={e0['op']['hi']:.6g} "
            f"v(s1p)={e0['op']['hi']:.6g} v(s1n)={e0['op']['lo']:.6g}")


def corners(tz, t0, count):
    """Stage input corners (t, p, n) of count periods from t0."""
    lo, hi = tz["lo"], tz["hi"]
    out = []
    for k in range(count):
        a = t0 + k * tz["per"]
        for t, v in ((a, 0), (a + tz["tr"], 1), (a + tz["tr"] + tz["pw"], 1),
                     (a + tz["tr"] + tz["pw"] + tz["tf"], 0)):
            out.append((t, hi if v else lo, lo if v else hi))
    return out


def bits(n):
    return "\n".join(f"Vnb{k} nb{k} 0 pwl(0 0 {TRAMP:.4g} {VDD * ((n >> k) & 1):.6g})"
                     for k in range(5))


def pwl_points(pts):
    """A dummy source whose corners are breakpoints: the solver lands on each."""
    pts = sorted(set(round(p, 16) for p in pts))
    if pts[0] > 0:
        pts = [0.0] + pts
    pairs = ["%.9g 0" % p for p in pts]
    rows = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "Vbk bk 0 pwl(" + "\n+ ".join(rows) + ")\nRbk bk 0 1k"


def edge_time(t, v):
    """Mean 10-90 % time of a full-swing clock's edges."""
    s = shape(t, v)
    return 0.5 * (s["tr"] + s["tf"])


def pilot(lo, hi, f, h):
    """The drive alone through the same move from the fast clamp's bias at rest to the slow one's,
    uniform step: where the divider clock's edges fall in each of the first periods."""
    tz = trapezoid(lo, f)
    per = tz["per"]
    t0 = TD - T_SET + hold_time(per)
    tstop = t0 + NPIL * per
    s3 = [(TD, hi["s3"]["lo"], hi["s3"]["hi"]), (TD + T_RAMP, tz["lo"], tz["hi"])]
    s3 += corners(tz, t0, NPIL)
    deck = f"""* div bench: drive alone at {f / 1e9:.4f} GHz
.include {HEADER}
.include {NETLIST}
.option method=trap
{drive_deck([(0.0, hi), (TD, lo)], s3)}Cdv ckdiv 0 2f
.ic {rest(hi)}
.tran {h:.4g} {tstop:.6g} 0 {h:.4g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata pilot_lo.dat v(op) v(on) v(ckdiv) {" ".join("v(%s)" % x for x in OB2)}
.endc
.end
"""
    ngrun.run(WORK, "pilot_lo", deck, tend=tstop)
    d = ngrun.wrdata(os.path.join(WORK, "pilot_lo.dat"))
    t, ck = d["time"], d["v(ckdiv)"]
    ph = []
    for k in range(NPIL):
        m = (t >= t0 + k * per) & (t < t0 + (k + 1) * per)
        cr = ngrun.edges(t[m], ck[m], VDD / 2, True)
        cf = ngrun.edges(t[m], ck[m], VDD / 2, False)
        if len(cr) != 1 or len(cf) != 1:
            raise ngrun.SimError("pilot_lo: %d rising and %d falling clock edges in period %d"
                                 % (len(cr), len(cf), k + 1))
        ph.append((cr[0] - t0 - k * per, cf[0] - t0 - k * per))
    m = t > t0 + (NPIL - 1) * per
    x = d["v(op)"] - d["v(on)"]
    xr = ngrun.edges(t[m], x[m], 0.0, True)
    cr = ngrun.edges(t[m], ck[m], VDD / 2, True)
    # how long before each clock edge obuf #2's nodes start to move (low overdrive: long)
    rate = np.max([np.abs(np.diff(d["v(%s)" % x])) for x in OB2], axis=0) / np.diff(t)
    lead = 0.0
    for c in ph[-1]:
        e = t0 + (NPIL - 1) * per + c
        w = np.flatnonzero((t[:-1] > e - per / 4) & (t[:-1] < e) & (rate > RATE_LEAD))
        lead = max(lead, e - t[w[0]] if len(w) else 0.0)
    return {"ck": ph, "dck": cr[0] - xr[0], "op": shape(t[m], d["v(op)"][m]),
            "te": edge_time(t[m], ck[m]), "lead": lead,
            "drift": max(abs(a - b) for a, b in zip(ph[-1], ph[-2]))}


def hold_time(per):
    """Input held low before the low end's first period: the slow stage comes to rest."""
    return max(T_HOLD, 0.5 * per)


# ---- step 2: every N, both ends in one run ---------------------------------------------------
def gate_nodes(cell, prefix, net):
    """Hierarchical names of the nets that drive a gate inside one instance of cell: the state."""
    ports, body = SUBS[cell]
    out = []
    for line in body:
        name, nets, tail = split(line)
        full = [net.get(x, prefix + x) for x in nets]
        if name[0] in "nm":
            out.append(full[1])
        elif name[0] == "x":
            out += gate_nodes(tail[0], prefix + name + ".", dict(zip(SUBS[tail[0]][0], full)))
    return out


def state_nodes():
    div = dict(zip(SUBS["div"][0], ["ckdiv", "nb0", "nb1", "nb2", "nb3", "nb4", "fb", "vddd", "0"]))
    ob = dict(zip(SUBS["obuf"][0], ["op", "on", "ckdiv", "vdo2", "0"]))
    seen = ["fb"]
    for x in gate_nodes("div", "xdiv.", div) + gate_nodes("obuf", "xob2.", ob):
        if x not in seen and x not in ("0", "op", "on", "vddd", "vdo2") and not x.startswith("nb"):
            seen.append(x)
    return seen


def judge(n, per, t0, ta, tb, t, v, nodes):
    """One FB edge and N clock edges in [ta, tb), and every state node back where it was."""
    fb = ngrun.edges(t, v["fb"], VDD / 2)
    ck = ngrun.edges(t, v["ckdiv"], VDD / 2)
    n_fb = int(np.sum((fb >= ta) & (fb < tb)))
    n_ck = int(np.sum((ck >= ta) & (ck < tb)))
    free = FREE_N4_LOW if not (n >> 4) & 1 else ()

    def off(x):
        """Difference beyond what TOL_T of timing explains on a moving node."""
        slope = max(abs(np.interp(u, t[1:], np.diff(v[x]) / np.diff(t))) for u in (ta, tb))
        return abs(np.interp(tb, t, v[x]) - np.interp(ta, t, v[x])) - TOL_T * slope

    dv = max((off(x), x) for x in nodes if not x.startswith(free))
    ok = n_fb == 1 and n_ck == n and dv[0] <= TOL_V
    e = fb[(fb > t0) & (fb < tb)]
    pers = " ".join("%.2f" % p for p in np.diff(e) / per) if len(e) > 1 else "-"
    return ok, (f"FB periods {pers}; last {n}: {n_fb} FB and {n_ck} clock edges, state back "
                f"within {max(dv[0], 0) * 1e3:.1f} mV beyond {TOL_T * 1e12:.0f} ps of slope "
                f"({dv[1]})")


def case(n, hi, lo, f_hi, f_lo, pil, h):
    """Power-up at the high end, judged there; the clock held low while the drive moves to the
    slow clamp's bias, band and levels; one period there, then judged at the low end."""
    th, tl = trapezoid(hi, f_hi), trapezoid(lo, f_lo)
    ph, pl = th["per"], tl["per"]
    ta_h = TD_HI + (2 * n + HI_SETTLE) * ph
    tb_h = ta_h + n * ph
    t_h = TD_HI + (3 * n + HI_SETTLE + 1) * ph        # a period start: input held low from here
    t_l = t_h + hold_time(pl)                         # first low-end period
    te = pil["te"]
    pre = W_PRE * te + 2 * pil["drift"]
    post = W_POST * te + 2 * pil["drift"]
    core = W_CORE * te + pil["drift"]
    ph_r, ph_f = pil["ck"][-1]
    tq = 0.5 * (ph_r + post + ph_f - pre)
    ta_l = t_l + pl + tq
    tb_l = ta_l + n * pl
    g_hi, g_lo = GRID * min(ph / SPP, h), GRID * h
    s3 = corners(th, TD_HI, 3 * n + HI_SETTLE + 1)
    s3 += [(t_h + T_SET, th["lo"], th["hi"]), (t_h + T_SET + T_RAMP, tl["lo"], tl["hi"])]
    s3 += corners(tl, t_l, n + 3)
    pts = list(np.arange(0, t_h + T_SET, g_hi)) + [ta_h, tb_h, ta_l, tb_l]
    pts += list(np.arange(t_h + T_SET, t_h + T_SET + T_RAMP + T_SET, G_RAMP))
    lead = max(LEAD_MARGIN * pil["lead"], pre)
    for k in range(n + 3):
        for c in pil["ck"][min(k, NPIL - 1)]:
            t0 = t_l + k * pl + c
            pts += list(t0 + np.arange(-lead, -pre, G_LEAD))
            pts += list(t0 + np.arange(-pre, -core, g_lo)) + \
                list(t0 + np.arange(-core, core, g_lo / 2)) + list(t0 + np.arange(core, post, g_lo))
    pts = [p for p in pts if p <= tb_l]
    nodes = state_nodes()
    name = f"div_n{n}"
    tstop = tb_l + g_lo
    deck = f"""* div bench: N = {n}, {f_hi / 1e9:.4f} GHz from power-up, then {f_lo / 1e9:.4f} GHz
.include {HEADER}
.include {NETLIST}
.option method=trap
{drive_deck([(0.0, hi), (t_h + T_SET, lo)], s3)}{bits(n)}
Xdiv ckdiv nb0 nb1 nb2 nb3 nb4 fb vddd 0 div
* PFD input
Cfb fb 0 2f
{pwl_points(pts)}
.ic {rest(hi)}
.tran {g_hi / 10:.4g} {tstop:.9g} 0 {min(pl / SPP_LO, TMAX_LO):.4g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {" ".join("v(%s)" % x for x in nodes)}
.endc
.end
"""
    ngrun.run(WORK, name, deck, tend=tstop)
    d = ngrun.wrdata(os.path.join(WORK, name + ".dat"))
    t = d["time"]
    v = dict(zip(nodes, list(d.values())[1:]))
    return judge(n, ph, 0.0, ta_h, tb_h, t, v, nodes), judge(n, pl, t_l, ta_l, tb_l, t, v, nodes)


# ---- step 3: power at 4 GHz, N = 16 ----------------------------------------------------------
def power(lo, hi, h):
    f, n = 4e9, 16
    per = 1 / f
    w = (f - lo["f"]) / (hi["f"] - lo["f"])
    mix = lambda a, b: a + (b - a) * w  # noqa: E731
    ext = {"f": f, "vbp": mix(lo["vbp"], hi["vbp"]), "vbn": mix(lo["vbn"], hi["vbn"]),
           # the band's decoded lines as at the fast clamp (band 7)
           "inner": {x: mix(lo["inner"][x], hi["inner"][x]) if x == DRV["vbf"] else hi["inner"][x]
                     for x in INNER},
           "s3": {k: mix(lo["s3"][k] * (1 if k in ("lo", "hi") else lo["f"] / f),
                         hi["s3"][k] * (1 if k in ("lo", "hi") else hi["f"] / f))
                  for k in ("lo", "hi", "tr", "tf")},
           "op": {k: mix(lo["op"][k], hi["op"][k]) for k in ("lo", "hi")}}
    ta = TD_HI + (2 * n + HI_SETTLE) * per
    tb = ta + n * per
    tmax = min(per / SPP, h)
    deck = f"""* div bench: power at 4 GHz, N = 16
.include {HEADER}
.include {NETLIST}
.option method=trap
{drive_deck([(0.0, ext)], corners(trapezoid(ext, f), TD_HI, 3 * n + HI_SETTLE + 1))}{bits(n)}
Xdiv ckdiv nb0 nb1 nb2 nb3 nb4 fb vddd 0 div
Cfb fb 0 2f
{pwl_points([ta, tb])}
.ic {rest(ext)}
.tran {tmax / 10:.4g} {tb + 2 * tmax:.9g} {ta - 2 * per:.9g} {tmax:.4g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata power.dat v(fb) v(ckout) i(vddd) i(vdo1) i(vdo2)
.endc
.end
"""
    ngrun.run(WORK, "power", deck, tend=tb + 2 * tmax)
    d = ngrun.wrdata(os.path.join(WORK, "power.dat"))
    t = d["time"]
    m = (t >= ta) & (t <= tb)
    fb = ngrun.edges(t[m], d["v(fb)"][m], VDD / 2)
    if len(fb) != 1:
        raise ngrun.SimError("power: %d FB edges in the last 16 periods" % len(fb))
    pw = {k: -np.trapezoid(d["i(%s)" % k][m], t[m]) / (tb - ta) * VDD * 1e3
          for k in ("vddd", "vdo1", "vdo2")}
    ck = d["v(ckout)"][m]
    r, fl = ngrun.edges(t[m], ck, VDD / 2, True), ngrun.edges(t[m], ck, VDD / 2, False)
    highs = [fl[fl > x][0] - x for x in r[:-1] if np.any(fl > x)]
    duty = 100 * np.mean(highs) / np.mean(np.diff(r))
    return pw["vddd"], pw["vdo1"], pw["vdo2"], duty


def main():
    os.makedirs(WORK, exist_ok=True)
    try:
        st = clamp_state("hi", True, VGUESS_HI)
        hi = ring_extreme("hi", 7, True, st, 1e-12, T_SETTLE + 5e-9)
        h = H_TE * hi["te"]
        st = clamp_state("lo", False, VGUESS_LO * VDD)
        lo = ring_extreme("lo", 0, False, st, h, T_SETTLE + 100e-9)
        for tag, e in (("hi", hi), ("lo", lo)):
            log(f"ring at its {tag} clamp: {e['f'] / 1e9:.4f} GHz (first period "
                f"{1e-9 / e['p_first']:.4f} GHz), VCTRL {e['vctrl']:.4f} V (clamp's DC level "
                f"{e['vdc']:.4f} V), VBP {e['vbp']:.3f} V, "
                f"VBN {e['vbn']:.3f} V; stage-4 input {e['s3']['lo']:.3f}..{e['s3']['hi']:.3f} V, "
                f"10-90 % {e['s3']['tr'] * 1e12:.0f}/{e['s3']['tf'] * 1e12:.0f} ps; OP "
                f"{e['op']['lo']:.3f}..{e['op']['hi']:.3f} V, {e['op']['tr'] * 1e12:.0f}/"
                f"{e['op']['tf'] * 1e12:.0f} ps")
        print(f"vctrl_hi_v = {hi['vctrl']:.4f}")
        print(f"vctrl_dc_hi_v = {hi['vdc']:.4f}")
        print(f"vctrl_lo_v = {lo['vctrl']:.4f}")
        print(f"vctrl_dc_lo_v = {lo['vdc']:.4f}")
        off = [(abs(e["vctrl"] - e["vdc"]), tag) for tag, e in (("fast", hi), ("slow", lo))]
        print(f"vctrl_off_mv = {max(off)[0] * 1e3:.2f}")
        for dv, tag in off:
            if dv > TOL_VCTRL:
                raise ngrun.SimError(f"VCTRL at the {tag} clamp read {dv * 1e3:.1f} mV off the "
                                     f"clamp's DC level (at most {TOL_VCTRL * 1e3:.0f} mV): the "
                                     f"ring's frequency there is not the clamp's")
        f_hi, f_lo = hi["f"] * MARGIN, lo["f"] / MARGIN
        pil = pilot(lo, hi, f_lo, h)
        log(f"drive at {f_lo / 1e9:.4f} GHz: OP {pil['op']['lo']:.3f}..{pil['op']['hi']:.3f} V, "
            f"10-90 % {pil['op']['tr'] * 1e12:.0f}/{pil['op']['tf'] * 1e12:.0f} ps; obuf delay "
            f"{pil['dck'] * 1e12:.0f} ps, moving from {pil['lead'] * 1e12:.0f} ps before its "
            f"output edges of {pil['te'] * 1e12:.1f} ps, edge drift "
            f"{pil['drift'] * 1e12:.0f} ps from period {NPIL - 1} to {NPIL}; "
            f"longest step {h * 1e12:.2f} ps")
    except ngrun.SimError as e:
        print("simulation failed: %s" % e, file=sys.stderr)
        print_bench_time(T0)
        sys.exit(1)
    nodes = state_nodes()
    for x in FREE_N4_LOW:
        if not any(y.startswith(x) for y in nodes):
            sys.exit("div bench: no node %s in the divider (cell 4 moved?)" % x)
    errors = 0
    for n in NS:
        c0 = ngrun.CPU[0]
        try:
            r = case(n, hi, lo, f_hi, f_lo, pil, h)
        except ngrun.SimError as e:
            FAILED.append(str(e))
            r = None
        if r is None:
            errors += 2
            log(f"N {n:2d}: FAIL simulation failed")
            continue
        for f, (ok, what) in zip((f_hi, f_lo), r):
            errors += 0 if ok else 1
            log(f"N {n:2d} at {f / 1e9:.4f} GHz: {'ok  ' if ok else 'FAIL'} {what}")
        log(f"N {n:2d}: {ngrun.CPU[0] - c0:.0f} CPU s")
    pwr = None
    try:
        pwr = power(lo, hi, h)
    except ngrun.SimError as e:
        FAILED.append(str(e))
    print(f"errors = {errors}")
    print(f"f_ring_hi_ghz = {hi['f'] / 1e9:.4f}")
    print(f"f_ring_lo_ghz = {lo['f'] / 1e9:.4f}")
    print(f"f_test_hi_ghz = {f_hi / 1e9:.4f}")
    print(f"f_test_lo_ghz = {f_lo / 1e9:.4f}")
    if pwr is not None:
        print(f"power_div_mw = {pwr[0]:.4f}")
        print(f"power_obuf_mw = {pwr[1]:.4f}")
        print(f"power_obuf2_mw = {pwr[2]:.4f}")
        print(f"duty_ckout_pct = {pwr[3]:.3f}")
    print_bench_time(T0)
    if FAILED:
        for x in FAILED:
            print("simulation failed: " + x, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

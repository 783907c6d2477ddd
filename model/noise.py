"""Jitter at 4 GHz by source: ring ISF and device noise, pump and bias noise, shaped by the loop."""
import math
import re

import numpy as np

from model.ctx import ngrun

F_LO, F_HI = 1e4, 1e8         # integration band
NPH = (12, 20)                # kicks (and .noise bias points): capped stage, output stage
WARP = 0.6                    # phase points 2.5x denser near a stage's own crossings
SPP = 200                     # trap steps a period (jitter)
STEP_OP = 2.5e-12             # longest step of a run from the op: per / 50 stopped at ff
Q_KICK = 0.025e-15            # C a kick: 0.05 fC was linear within 2 %, 0.1 fC 10 % off (tt)
T_KICK = 2e-12                # kick width
N_PRE = 3                     # periods before the first kick (bias points from them)
N_POST = 3                    # after the last
SETTLE = 1.5                  # periods after a kick before its edges count (tt: 0.5 % left
                              # after 1.25; ss: 3 % after 1.5)
TRAP_50 = 0.0022              # trap's period error at 50 steps a period against 200 (tt)
KV_CHECK = 0.3                # the ISF's own K_V within 30 % of the loop's (seen: 3..10 %)


# ---- netlist text ------------------------------------------------------------------------------
def _lines(text):
    """Logical lines (continuations joined, comments dropped)."""
    out = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return out


def subckt(text, name):
    """(ports, body lines) of .subckt name."""
    lines, body, ports = _lines(text), None, None
    for s in lines:
        w = s.split()
        if body is None:
            if w[0].lower() == ".subckt" and w[1].lower() == name.lower():
                ports = [p for p in w[2:] if "=" not in p]
                body = []
        elif w[0].lower() == ".ends":
            return ports, body
        else:
            body.append(s)
    raise ngrun.SimError("no .subckt %s in the netlist" % name)


def expose(text, name, new, nodes, drop=()):
    """.subckt new: name with internal nodes added as ports after its own, without the
    instances named in drop."""
    ports, body = subckt(text, name)
    body = [s for s in body if s.split()[0].lower() not in drop]
    used = {x.lower() for s in body for x in s.split()[1:]}
    if any(n.lower() not in used for n in nodes):
        raise ngrun.SimError("%s has no node %s"
                             % (name, [n for n in nodes if n.lower() not in used]))
    return ".subckt %s %s %s\n%s\n.ends %s\n" % (new, " ".join(ports), " ".join(nodes),
                                                 "\n".join(body), new)


def ring_plan(text):
    """The ring's stages in order (instance, nodes) and its capacitor banks on stage outputs."""
    ports, body = subckt(text, "ring")
    stages, caps, dec = [], [], []
    for s in body:
        w = s.split()
        if w[0][0].lower() != "x":
            continue
        nodes = [x for x in w[1:] if "=" not in x]
        if nodes[-1].lower() == "ring_stage":
            stages.append((w[0], [n.lower() for n in nodes[:-1]]))
        elif nodes[-1].lower() == "ring_caps":
            caps.append((w[0], [n.lower() for n in nodes[:-1]]))
        elif nodes[-1].lower() == "ring_dec":
            dec.append(w[0].lower())
    if len(stages) < 3:
        raise ngrun.SimError("ring: %d ring_stage instances found" % len(stages))
    return [p.lower() for p in ports], stages, caps, dec


# ---- the ring's deck: bias, lf's C2, ring with its inner nodes brought out, both obuf loads ----
def _band(ctx, b):
    return "".join("Vb%d b%d 0 %.4f\n" % (k, k, ctx.vdd * ((b >> k) & 1)) for k in range(3))


def _bias_nodeset(ctx, vc):
    """Bias loop starting point; the -40 C operating point fails without it."""
    return (".nodeset v(xb.x)=%.4f v(vbp)=%.4f v(vbn)=%.4f v(xb.y)=0.3\n"
            ".nodeset v(xb.oh)=%.4f v(xb.ohb)=0 v(xb.ol)=0 v(xb.olb)=%.4f\n"
            % (vc, vc, 0.5 - 0.75 * (vc - 0.15), ctx.vdd, ctx.vdd))


class Ring:
    """The ring's plan and its exposed copy, read from the corner's netlist."""

    def __init__(self, ctx):
        text = open(ctx.netlist).read()
        self.ports, self.stages, self.caps, self.dec = ring_plan(text)
        inner = []
        for _, nodes in self.stages:
            inner += [n for n in nodes[:4] + [nodes[6]] if n not in self.ports and n not in inner]
        for _, nodes in self.caps:
            inner += [n for n in nodes[1:-1] if n not in self.ports and n not in inner]
        self.inner = inner
        self.tlines = sorted({n for _, nodes in self.caps for n in nodes[1:-1]} - set(self.ports))
        # the static band decoder is left out of the kick run (its outputs from sources at
        # the levels it gave in the first run): it only costs time there
        self.sub = (expose(text, "ring", "ring_isf", inner) +
                    expose(text, "ring", "ring_kick", inner, drop=self.dec))

    def inst(self, kick=False, vdd="vddr"):
        p = {"vbp": "vbp", "vbn": "vbn", "b0": "b0", "b1": "b1", "b2": "b2", "op": "op",
             "on": "on", "vdd": vdd, "vss": "0"}
        return "Xr %s %s %s\n" % (" ".join(p[q] for q in self.ports), " ".join(self.inner),
                                   "ring_kick" if kick else "ring_isf")


def _ring_deck(ctx, ring, op, title, extra, kick=False):
    d = "* %s\n%s%s" % (title, ctx.incl(), ring.sub)
    d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\nVen en 0 {vdd}\nVpr pr 0 0\n"
    d += "Vc vc 0 %.5f\n" % op["vctrl"]
    d += _band(ctx, op["band"])
    d += "Xb vc en vbp vbn vdd 0 bias\nXlf vc vbp pr vdd 0 lf\n" + ring.inst(kick)
    # both ring loads as in the loop: obuf #1 into 20 fF, obuf #2 into a 2 fF divider input
    d += "Xo1 op on ck1 vdd 0 obuf\nXo2 op on ck2 vdd 0 obuf\nCck1 ck1 0 20f\nCck2 ck2 0 2f\n"
    d += _bias_nodeset(ctx, op["vctrl"])
    return d + extra


def _crossings(t, x):
    """Rising and falling zero crossings of x: (times, +1/-1)."""
    s = x > 0
    i = np.nonzero(s[1:] != s[:-1])[0]
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    return tc, np.where(s[i + 1], 1, -1)


SOURCES = ("vdd", "vddr", "en", "pr", "vc", "b0", "b1", "b2")


def _state(ring, w):
    """Start of a run from the end of another (waveforms w): every node's last voltage but the
    sources' and the decoder's. The bottom plates of band capacitors that are off float: from
    the op they swing about ground and their switches conduct at every low peak, until after
    microseconds the low peak sits near ground (ss: the period drifts 0.4 % over the first 70
    periods meanwhile); they start there, lowest point at 0 V."""
    ic = {}
    for k, v in w.items():
        if k == "time" or "#" in k or k in SOURCES or k in ring.tlines \
                or any(k.startswith("xr.%s." % x) for x in ring.dec):
            continue
        ic[k] = float(v[-1])
        if k.startswith("xr.") and float(np.min(v)) < -0.02:
            ic[k] -= float(np.min(v))
    return ic


def ring_run(ctx, ring, op, name, per, n, spp, start=None, vecs="all", extra="", keep=4.2):
    """Ring deck for n periods at spp steps a period, from its op (start None) or from a state
    (start: (node voltages, band-line levels)); the last keep periods of vecs are written."""
    tend = n * per
    if start is None:
        d = _ring_deck(ctx, ring, op, "jitter: ring from its op, band %d" % op["band"],
                       "Ist op 0 pulse(0 200u 10p 5p 5p 30p 1)\n.option rshunt=1e9 itl1=500\n")
        d += _full_nodeset(ctx, name, d)
        st = min(per / spp, STEP_OP)
    else:
        ic, tl = start
        extra += "".join("Vt%s %s 0 %.5f\n" % (k, k, tl[k]) for k in ring.tlines)
        d = _ring_deck(ctx, ring, op, "jitter: %s, band %d" % (name, op["band"]), extra, kick=True)
        d += ".option rshunt=1e9 itl1=500\n"
        d += ".ic " + " ".join("v(%s)=%.6f" % kv for kv in sorted(ic.items())) + "\n"
        st = per / spp
    deck = d + ".option method=trap\n.tran %.4g %.4g %.4g %.4g\n" % (
        st, tend, max(0.0, tend - keep * per), st)
    deck += (".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata %s.dat %s\n"
             ".endc\n.end\n" % (name, vecs))
    ctx.run(name, deck, tend=tend)
    w = ctx.data(name)
    w = {k[2:-1] if k.startswith("v(") else k: v for k, v in w.items()}
    tc, sg = _crossings(w["time"], w["op"] - w["on"])
    tr = tc[sg > 0]
    if len(tr) < min(4, keep - 0.5):
        raise ngrun.SimError("%s: the ring does not run (%d rising edges)" % (name, len(tr)))
    return dict(w=w, per=float(np.mean(np.diff(tr))), tail=float(w["time"][-1] - tr[-1]),
                rising=float(tr[-1]))


def snapshot(ctx, ring, op, per):
    """The ring in its periodic state: 12 periods from the op at 50 steps a period, then 8 from
    there, floating plates moved (_state), at 100 steps a period. Its end state, band-line
    levels, period, time from the last rising edge to the end, and last periods' waveforms."""
    a = ring_run(ctx, ring, op, "jit_snap1", per, 12, 50)
    tl = {k: float(a["w"][k][-1]) for k in ring.tlines}
    b = ring_run(ctx, ring, op, "jit_snap2", a["per"], 8, 100, start=(_state(ring, a["w"]), tl))
    b.update(ic=_state(ring, b["w"]), tl=tl)
    return b


def _pwl(pulses, width):
    """Current pulses [(time, amplitude)] of the given width."""
    pts = ["0 0"]
    e = width / 8
    for t, amp in sorted(pulses):
        pts += ["%.6g 0" % (t - width / 2 - e), "%.6g %.5g" % (t - width / 2 + e, amp),
                "%.6g %.5g" % (t + width / 2 - e, amp), "%.6g 0" % (t + width / 2 + e)]
    return "pwl(" + " ".join(pts) + ")"


def _periodic_interp(x, xs, ys):
    """Linear interpolation of a 1-periodic function sampled at xs."""
    o = np.argsort(xs % 1.0)
    xs, ys = np.asarray(xs)[o] % 1.0, np.asarray(ys)[o]
    xe = np.concatenate([xs - 1, xs, xs + 1])
    return np.interp(np.asarray(x) % 1.0, xe, np.tile(ys, 3))


def _weights(xs):
    """Trapezoid weights of points on a 1-periodic circle (sum 1)."""
    xs = np.asarray(xs) % 1.0
    o = np.argsort(xs)
    s = xs[o]
    gap = np.diff(np.concatenate([s[-1:] - 1, s, s[:1] + 1]))
    w = np.empty(len(xs))
    w[o] = 0.5 * (gap[:-1] + gap[1:])
    return w


def isf(ctx, ring, op):
    """The ring's impulse sensitivity (rad/C) from charge kicks on the outputs of two stages, a
    capped one and the output stage, NPH phases each, in one transient at SPP steps a period;
    with the waveforms of the period before the first kick."""
    snap = snapshot(ctx, ring, op, 1.0 / op["f0"])
    per, tail, sv = snap["per"], snap["tail"], snap["w"]
    per *= 1 - TRAP_50 / 4              # trap's period error goes as 1/steps^2
    capped = {nodes[0] for _, nodes in ring.caps}
    kinds = [bool({n[2], n[3]} & capped) for _, n in ring.stages]
    kicked = [kinds.index(True) if True in kinds else 0, len(ring.stages) - 1]
    if kicked[0] == kicked[1]:
        raise ngrun.SimError("ring: no capped stage apart from the output stage")
    knodes = [ring.stages[s][1][2] for s in kicked]
    t1 = per - tail                     # first rising edge, about
    # each kicked stage's own crossing, as a phase of OP - ON
    r0 = snap["rising"]
    cross = []
    for s in kicked:
        ns = ring.stages[s][1]
        tc, sg = _crossings(sv["time"], sv[ns[2]] - sv[ns[3]])
        cross.append(((tc[sg > 0][-1] - r0) / per) % 1.0)
    want = []
    for s in range(2):
        u = (np.arange(NPH[s]) + 0.5) / NPH[s]
        x = cross[s] + u - WARP * np.sin(4 * np.pi * u) / (4 * np.pi)
        want += [(float(xx % 1.0), s) for xx in x]
    # each at its phase once the last has settled and left a quiet edge; phases taken in a
    # scattered order, so that a slow drift of the period is not read as a run of like steps
    want = sorted(want)
    pick = np.argsort((np.arange(len(want)) * 0.6180339887) % 1.0)
    kicks, t = [], t1 + N_PRE * per
    for x, s in (want[i] for i in pick):
        t = t1 + (math.ceil((t - t1) / per + SETTLE + 0.5 - x) + x) * per
        kicks.append((s, t))
    tend = kicks[-1][1] + N_POST * per
    # kicks alternate in sign: steps that add up would pass for a change of period
    sign = np.array([(-1) ** k for k in range(len(kicks))])
    extra = "".join("Ik%d 0 %s %s\n" % (s, knodes[s], _pwl(
        [(t, sg * Q_KICK / T_KICK) for (ss, t), sg in zip(kicks, sign) if ss == s], T_KICK))
        for s in range(2))
    nodes = sorted({n for _, ns in ring.stages for n in ns[:4]} | {"vbp", "vbn", "vbf"})
    w = ring_run(ctx, ring, op, "jit_isf", per, tend / per, SPP, start=(snap["ic"], snap["tl"]),
                 extra=extra, vecs=" ".join("v(%s)" % n for n in nodes), keep=1e9)["w"]
    v = {n: w[n] for n in nodes}
    t = w["time"]
    tc, sg = _crossings(t, v["op"] - v["on"])
    if len(tc) < 4 * N_PRE:
        raise ngrun.SimError("jit_isf: the ring does not run (%d crossings)" % len(tc))
    # edges: a smooth drift + a rising/falling offset + a step a kick, from the quiet edges
    tk = np.array([t for _, t in kicks])
    quiet = tc > t[0] + 1.2 * per        # the first period settles from the 100-step start
    for x in tk:
        quiet &= ~((tc > x - T_KICK) & (tc < x + SETTLE * per))
    n = np.arange(len(tc), dtype=float)
    u = n / n[-1]
    a = [u ** p for p in range(4)] + [(sg < 0).astype(float)]
    a += [(tc > x).astype(float) for x in tk]
    a = np.array(a).T[quiet]
    sol, *_ = np.linalg.lstsq(a, tc[quiet], rcond=None)
    res = tc[quiet] - a @ sol
    steps = sol[5:]
    if np.sqrt(np.mean(res ** 2)) > 0.05 * np.median(np.abs(steps)):
        raise ngrun.SimError("jit_isf: the edges leave %.3g ps rms from the fit, against steps of "
                             "%.3g ps" % (np.sqrt(np.mean(res ** 2)) * 1e12,
                                          np.median(np.abs(steps)) * 1e12))
    per_fit = sol[1] / n[-1] * 2
    rising = tc[sg > 0]
    x_k = np.array([(x - rising[rising < x - T_KICK][-1]) / per_fit for x in tk]) % 1.0
    h = -2 * np.pi * steps / per_fit / (Q_KICK * sign)
    kind = np.array([s for s, _ in kicks])
    # node capacitance from each kick's own step: the node against itself one period before
    cnode, swing = [], []
    for s in range(2):
        y = v[knodes[s]]
        jumps = []
        for x, sk in zip(tk[kind == s], sign[kind == s]):
            t0, t9 = x - T_KICK, x + T_KICK
            jumps.append(sk * ((_at(t, y, t9) - _at(t, y, t9 - per_fit))
                               - (_at(t, y, t0) - _at(t, y, t0 - per_fit))))
        cnode.append(Q_KICK / np.median(jumps))
        pre = (t > tk.min() - 2 * per_fit) & (t < tk.min() - T_KICK)
        swing.append(float(np.ptp(y[pre])))
    up = np.nonzero(np.diff((v["op"] - v["on"] > 0).astype(int)) == 1)[0]
    slope = float(np.median((v["op"] - v["on"])[up + 1] - (v["op"] - v["on"])[up]) /
                  np.median(t[up + 1] - t[up]))
    return dict(t=t, v=v, per=per_fit, kicked=kicked, kinds=kinds, tk=tk, rising=rising,
                x=[x_k[kind == s] for s in range(2)], h=[h[kind == s] for s in range(2)],
                fit_rms=float(np.sqrt(np.mean(res ** 2))), cnode=cnode, swing=swing,
                slope=slope, tl=snap["tl"])


def _at(t, y, when):
    return float(np.interp(when, t, y))


def bias_points(ring, r):
    """Per stage: phases (of OP - ON's rising edge), the ISF of its two outputs there (rad/C) and
    the stage's node voltages there, from the period before the first kick. Stages that were
    not kicked take the kicked stage of their kind, moved by their own delay."""
    t, v, per = r["t"], r["v"], r["per"]
    first = r["tk"].min() - T_KICK
    rising = r["rising"]
    r0 = rising[rising + per < first][-1]
    own = []
    for _, ns in ring.stages:
        tc, sg = _crossings(t, v[ns[2]] - v[ns[3]])
        own.append(((tc[(sg > 0) & (tc >= r0)][0] - r0) / per) % 1.0)
    pts = []
    for s, (_, ns) in enumerate(ring.stages):
        k = r["kicked"].index(s) if s in r["kicked"] else int(not r["kinds"][s])
        xk, hk = r["x"][k], r["h"][k]
        shift = own[s] - own[r["kicked"][k]]
        x = (xk + shift) % 1.0
        hn = _periodic_interp(xk + 0.5, xk, hk)
        when = r0 + x * per
        volts = {n: np.array([_at(t, v[n], tw) for tw in when]) for n in ns[:4]}
        for n in ("vbp", "vbn", "vbf"):
            volts[n] = float(np.mean(v[n][(t >= r0) & (t <= r0 + per)]))
        pts.append(dict(x=x, hp=hk, hn=hn, w=_weights(x), v=volts, kicked=k, shift=shift))
    return pts


def _map_line(line, m):
    w = line.split()
    return " ".join([w[0]] + [m.get(x.lower(), x) if "=" not in x else x for x in w[1:]])


def stage_deck(ctx, ring, pts, tl):
    """Held copies of every stage at every bias point: inputs and outputs from sources, each
    output through an ammeter (current the devices push into the node). Outputs: the weighted
    sums (sqrt of the phase weights) of the P currents, of the N currents, and of
    h_p i_p + h_n i_n (rad/s); ys: the mean of h_p i_p + h_n i_n over the cycle."""
    text = open(ctx.netlist).read()
    ports, body = subckt(text, "ring")
    inst = {s.split()[0].lower(): s for s in body if s[0].lower() == "x"}
    d = "Vdd vdd 0 {vdd}\n"
    d += "".join("Vt%s %s 0 %.5f\n" % (n, n, tl[n]) for n in ring.tlines)
    yp, yn, yy, ys = [], [], [], []
    copies = []
    for s, (name, ns) in enumerate(ring.stages):
        p = pts[s]
        d += "Vbp%d vbp%d 0 %.6f\nVbn%d vbn%d 0 %.6f\nVbf%d vbf%d 0 %.6f\n" % (
            s, s, p["v"]["vbp"], s, s, p["v"]["vbn"], s, s, p["v"]["vbf"])
        for j in range(len(p["x"])):
            c = "_%d_%d" % (s, j)
            m = {ns[0]: "ia" + c, ns[1]: "ib" + c, ns[2]: "oa" + c, ns[3]: "ob" + c,
                 "vbp": "vbp%d" % s, "vbn": "vbn%d" % s, "vbf": "vbf%d" % s, "vdd": "vdd",
                 "vss": "0"}
            m.update({n: n for n in ring.tlines})
            x = _map_line(inst[name.lower()], m).split()
            d += "Xs%s %s\n" % (c, " ".join(x[1:]))
            for cap, cn in ring.caps:
                if cn[0] in (ns[2], ns[3]):
                    d += "X%s%s %s\n" % (cap[1:], c,
                                         " ".join(_map_line(inst[cap.lower()], m).split()[1:]))
            for a, n in (("a", ns[0]), ("b", ns[1])):
                d += "Vi%s%s i%s%s 0 %.6f\n" % (a, c, a, c, p["v"][n][j])
            for a, n in (("a", ns[2]), ("b", ns[3])):
                d += "Vm%s%s o%s%s h%s%s 0\nVh%s%s h%s%s 0 %.6f\n" % (a, c, a, c, a, c, a, c, a, c,
                                                                   p["v"][n][j])
            g = math.sqrt(p["w"][j])
            yp.append("%.6g*i(vma%s)" % (g, c))
            yn.append("%.6g*i(vmb%s)" % (g, c))
            yy.append("%.6g*i(vma%s)+%.6g*i(vmb%s)" % (g * p["hp"][j], c, g * p["hn"][j], c))
            ys.append("%.6g*i(vma%s)+%.6g*i(vmb%s)"
                      % (g * g * p["hp"][j], c, g * g * p["hn"][j], c))
            copies.append(c)
    for nm, terms in (("yp", yp), ("yn", yn), ("yy", yy), ("ys", ys)):
        expr = " + ".join(terms).replace("+-", "-").replace("+ -", "- ")
        d += "B%s %s 0 V = %s\n" % (nm, nm, expr)
    return d, copies


NOISE_SWEEP = "dec 5 %g %g" % (F_LO, F_HI)
WIDE_SWEEP = "dec 5 %g %g" % (F_LO, 1e11)     # for what folds in from far above the band


def _noise_cmds(outs, name, src="Vin", sweep=NOISE_SWEEP):
    """One .noise a output, each plot's spectra written to NAME_OUT.dat (before any other
    analysis: the spectra plots are then noise1, noise3, ...)."""
    c = ""
    for k, o in enumerate(outs):
        c += ("noise v(%s) %s %s 1\nsetplot noise%d\nset wr_singlescale\nset wr_vecnames\n"
              "wrdata %s_%s.dat all\n" % (o, src, sweep, 2 * k + 1, name, o))
    return c


def _devices(w):
    """{device: (total, flicker)} of a .noise plot's per-device spectra (V/rtHz)."""
    out = {}
    for k in w:
        if k.startswith("onoise_") and k + "_1overf" in w:
            out[k[7:]] = (w[k], w[k + "_1overf"])
    return out


_COPY = re.compile(r"^[a-z]\.x([a-z0-9]+)_(\d+)_(\d+)\.(.+)$")


def ring_noise(ctx, ring, pts, tl):
    """Phase-rate noise of the ring's stages, (rad/s)^2/Hz over f: white parts summed over the
    cycle (every harmonic folds alike), flicker of each device summed coherently over the cycle
    (its ISF-weighted mean: only the dc term converts it); g: the phase rate's sensitivity to
    VBP, VBN and VBF (rad/s/V)."""
    body, copies = stage_deck(ctx, ring, pts, tl)
    d = "* jitter: ring stages held at the cycle's bias points\n" + ctx.incl() + body
    d += "Vin xin 0 dc 0 ac 1\nCin xin 0 1f\n.option rshunt=1e9\n"
    # the ring's rate per volt on its bias lines: the cycle's mean of the weighted currents
    ac = ""
    for k, line in enumerate(("vbp", "vbn", "vbf")):
        ac += "".join("alter @v%s%d[acmag] = %d\n" % (x, s, "v" + x == line)
                      for s in range(len(ring.stages)) for x in ("bp", "bn", "bf"))
        ac += "ac lin 1 1k 1k\nlet g_%s = real(v(ys))\nprint g_%s\n" % (line, line)
    d += ".control\nop\n" + _noise_cmds(("yp", "yn", "yy"), "jit_stage") + ac + ".endc\n.end\n"
    log = ctx.run("jit_stage", d)
    gl = {}
    for line in ("vbp", "vbn", "vbf"):
        m = re.search(r"^g_%s\s*=\s*([-+0-9.eE]+)" % line, log, re.M)
        if not m:
            raise ngrun.SimError("jit_stage: no g_%s in the log" % line)
        gl[line] = float(m.group(1))
    dat = {o: ctx.data("jit_stage_" + o) for o in ("yp", "yn", "yy")}
    f = dat["yy"]["frequency"] if "frequency" in dat["yy"] else dat["yy"]["time"]
    dev = {o: _devices(dat[o]) for o in dat}
    if not dev["yy"]:
        raise ngrun.SimError("jit_stage: no per-device noise in the .noise output")
    white = np.zeros(len(f))
    groups = {}
    for name, (tot, fl) in dev["yy"].items():
        m = _COPY.match(name)
        if not m:
            continue
        white += np.maximum(tot ** 2 - fl ** 2, 0.0)
        inst, s, j, path = m.group(1), int(m.group(2)), int(m.group(3)), m.group(4)
        groups.setdefault((s, inst, path), []).append((j, name))
    flick = np.zeros(len(f))
    for (s, inst, path), members in groups.items():
        p = pts[s]
        fp = np.array([dev["yp"][n][1] for _, n in members])
        fn = np.array([dev["yn"][n][1] for _, n in members])
        fy = np.array([dev["yy"][n][1] for _, n in members])
        hp = np.array([p["hp"][j] for j, _ in members])[:, None]
        hn = np.array([p["hn"][j] for j, _ in members])[:, None]
        g = np.sqrt(np.array([p["w"][j] for j, _ in members]))[:, None]
        # the split of a device's current between the two outputs keeps its sign over the
        # cycle: pick the relative sign that matches the weighted output
        cand = [hp * fp + r * hn * fn for r in (1, -1)]
        err = [np.sum((np.abs(c) - fy) ** 2) for c in cand]
        a = cand[int(np.argmin(err))]
        flick += np.sum(g * a, axis=0) ** 2      # spectra carry sqrt(w): mean = sum w a
    return dict(f=f, white=white, flicker=flick, g=gl)


CP_NODES = ("vr1", "vr2", "vpc", "vpb2")   # cp: idle outputs of the two pumps, their PMOS gates
K_DAC, Y_CP2 = 192, 12.0 / 12             # cp: main pump step 2I_D/K_DAC, resistor pump y*2I_D


def _cpc(op, loop):
    """Main pump code: op's cpc if given, else from i_cp1/i_cp2 and cp's own steps
    (I_CP1 = CPC*2I_D/K_DAC, I_CP2 = y*2I_D)."""
    c = int(op["cpc"]) if "cpc" in op else int(round(loop["i_cp1"] * K_DAC * Y_CP2 / loop["i_cp2"]))
    if not 1 <= c <= 63:
        raise ngrun.SimError("i_cp1/i_cp2 = %.4g gives CPC %d, outside 1..63"
                             % (loop["i_cp1"] / loop["i_cp2"], c))
    return c


def _full_nodeset(ctx, name, deck):
    """A .nodeset of every node from a first .op of deck (body without .control): with the rough
    starting guess the bias's first Newton step meets a singular matrix and recovers by gmin
    stepping, which the runner counts as a failure."""
    log = ngrun.run(ctx.workdir, name + "_op", deck + ".control\nop\nprint all\n.endc\n.end\n",
                    check=False)
    vals = re.findall(r"^([a-z][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    return ".nodeset " + " ".join("v(%s)=%s" % kv for kv in vals) + "\n" if vals else ""


BUCKET = {"xb.": "bias", "xlf.": "bias", "xr.": "ring", "xcp.": "pump", "xil.": "pump"}


def _buckets(dev, n):
    """Sum of the per-device noise powers (device names TYPE.INSTANCE...) by BUCKET."""
    out = {b: np.zeros(n) for b in set(BUCKET.values())}
    for name, (tot, _) in dev.items():
        inst = name.split(".", 1)[-1]
        for p, b in BUCKET.items():
            if inst.startswith(p):
                out[b] = out[b] + tot ** 2
    return out


def lines_noise(ctx, ring, op, loop, g, vcm):
    """The loop at the locked point with the ring's outputs held: bias, lf, the ring's VBF
    generator, cp idle (UP = DN = 0), ilock off. Noise of the ring's rate from VBP, VBN and VBF
    (Hz^2/Hz by bucket), of the current into VCTRL (held; A^2/Hz by bucket), and of the two
    pumps' idle outputs VR1 and VR2 (V^2/Hz); the lines against VCTRL and VBP (V/V); the
    pumps' PMOS gate levels."""
    text = open(ctx.netlist).read()
    cpc = _cpc(op, loop)
    d = "* jitter: bias, VBF generator and pumps at the locked point\n" + ctx.incl()
    d += ring.sub + expose(text, "cp", "cp_x", CP_NODES)
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nV0 lo 0 0\nVpr pr 0 0\n" + _band(ctx, op["band"])
    d += "Vc vcs 0 dc %.5f ac 1\nVmc vcs vc 0\nHic ic 0 Vmc 1\n" % op["vctrl"]
    d += "Vop op 0 %.5f\nVon on 0 %.5f\n" % (vcm, vcm)
    d += "Xb vc en vbp vbn vdd 0 bias\nXlf vc vbp pr vdd 0 lf\n" + ring.inst(vdd="vdd")
    bits = " ".join("%s" % ("vdd" if (cpc >> k) & 1 else "lo") for k in range(6))
    d += "Xcp lo vdd lo vdd %s vbn vc vbp vdd 0 %s cp_x\n" % (bits, " ".join(CP_NODES))
    d += "Xil lo lo lo vbp vbn vc vdd 0 ilock\n"
    d += "Iq 0 vbp dc 0 ac 0\n"
    d += "Bfn fn 0 V = (%.6g*v(vbp) + %.6g*v(vbn) + %.6g*v(vbf)) / 6.283185307\n" % (
        g["vbp"], g["vbn"], g["vbf"])
    d += _bias_nodeset(ctx, op["vctrl"]) + ".option rshunt=1e9 itl1=500\n"
    d += _full_nodeset(ctx, "jit_lines", d)
    ac = ("ac lin 1 1k 1k\nlet a_vbp = real(v(vbp))\nlet a_vbn = real(v(vbn))\n"
          "let a_vbf = real(v(vbf))\nprint a_vbp a_vbn a_vbf\n"
          "alter @vc[acmag] = 0\nalter @iq[acmag] = 1\nac lin 1 1k 1k\n"
          "let b_vbf = real(v(vbf)) / real(v(vbp))\nlet b_vbn = real(v(vbn)) / real(v(vbp))\n"
          "let zbp = real(v(vbp))\nprint b_vbf b_vbn zbp\n")
    d += (".control\nop\nprint v(vbp) v(vbn) v(vpc) v(vpb2) v(vr1) v(vr2)\n" +
          _noise_cmds(("fn", "ic", "vr1", "vr2"), "jit_lines", "Vc", WIDE_SWEEP) + ac +
          ".endc\n.end\n")
    log = ctx.run("jit_lines", d)
    vals = {}
    for k in ("a_vbp", "a_vbn", "a_vbf", "b_vbf", "b_vbn", "zbp", "v(vbp)", "v(vbn)",
              "v(vpc)", "v(vpb2)", "v(vr1)", "v(vr2)"):
        m = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % re.escape(k), log, re.M)
        if not m:
            raise ngrun.SimError("jit_lines: no %s in the log" % k)
        vals[k] = float(m.group(1))
    out = dict(vals=vals, cpc=cpc)
    for o in ("fn", "ic", "vr1", "vr2"):
        w = ctx.data("jit_lines_" + o)
        out["f"] = w["frequency"]
        dev = _devices(w)
        if o in ("fn", "ic"):
            out[o] = _buckets(dev, len(out["f"]))
        else:
            out[o] = w["onoise_spectrum"] ** 2
    return out


def pump_admittance(ctx, op, vals, cpc):
    """Admittance (S, complex) of each pump's idle output, VR1 and VR2, with the PMOS gates held
    at their idle levels (the replica amplifiers are far slower than a pump pulse)."""
    text = open(ctx.netlist).read()
    d = "* jitter: the pumps' idle outputs, amplifiers held\n" + ctx.incl()
    d += expose(text, "cp", "cp_x", CP_NODES)
    d += "Vdd vdd 0 {vdd}\nV0 lo 0 0\nVc vc 0 %.5f\nVbp vbp 0 %.6f\nVbn vbn 0 %.6f\n" % (
        op["vctrl"], vals["v(vbp)"], vals["v(vbn)"])
    d += "Vpc vpc 0 %.6f\nVpb vpb2 0 %.6f\n" % (vals["v(vpc)"], vals["v(vpb2)"])
    d += "Vr1 vr1 0 dc %.6f ac 1\nVr2 vr2 0 dc %.6f ac 0\n" % (vals["v(vr1)"], vals["v(vr2)"])
    bits = " ".join("%s" % ("vdd" if (cpc >> k) & 1 else "lo") for k in range(6))
    d += "Xcp lo vdd lo vdd %s vbn vc vbp vdd 0 %s cp_x\n" % (bits, " ".join(CP_NODES))
    d += ".option rshunt=1e9\n.control\nac %s\nlet y1 = -i(vr1)\n" % WIDE_SWEEP
    d += "alter @vr1[acmag] = 0\nalter @vr2[acmag] = 1\nac %s\nlet y2 = -i(vr2)\n" % WIDE_SWEEP
    d += ("let m2 = mag(y2)\nset wr_singlescale\nset wr_vecnames\nwrdata jit_pumpy2.dat m2\n"
          "setplot ac1\nlet m1 = mag(y1)\nwrdata jit_pumpy1.dat m1\n.endc\n.end\n")
    ctx.run("jit_pumpy", d)
    return [ctx.data("jit_pumpy%d" % k)["m%d" % k] for k in (1, 2)]


def _fold(f, s_on, t_on, f_ref):
    """PSD in the band of a noise current s_on(f) (A^2/Hz, over f up to far above f_ref) that
    flows for t_on each REF period: d^2 (s_on(f) + what folds in from the REF harmonics, under
    the pulse's sinc^2)."""
    d = t_on * f_ref
    hi = f >= f_ref / 2
    env = np.sinc(f[hi] * t_on) ** 2
    fold = 2.0 / f_ref * np.trapezoid(env * s_on[hi], f[hi])
    return d * d * (s_on + fold)


def obuf_noise(ctx, vcm):
    """obuf at its switching point (inputs equal at the ring's common mode): input-referred
    differential noise density (V^2/Hz over f) and the noise at its first stage integrated over
    the sweep, referred to the input (V^2)."""
    d = "* jitter: obuf at its switching point\n" + ctx.incl()
    d += "Vdd vdd 0 {vdd}\nVcm cm 0 %.5f\nVd vd 0 dc 0 ac 1\n" % vcm
    d += "Ep inp cm vd 0 0.5\nEn inn cm vd 0 -0.5\nXo inp inn out vdd 0 obuf\nCl out 0 20f\n"
    d += ".option rshunt=1e9\n"
    d += _full_nodeset(ctx, "jit_obuf", d)
    d += (".control\nnoise v(xo.x1) Vd %s\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\n"
          "wrdata jit_obuf_n.dat inoise_spectrum onoise_spectrum\nsetplot noise2\n"
          "print onoise_total\n"
          ".endc\n.end\n" % WIDE_SWEEP)
    log = ctx.run("jit_obuf", d)
    m = re.search(r"^onoise_total\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise ngrun.SimError("jit_obuf: no onoise_total in the log")
    w = ctx.data("jit_obuf_n")
    h0 = w["onoise_spectrum"][0] / w["inoise_spectrum"][0]
    return dict(f=w["frequency"], s_in=w["inoise_spectrum"] ** 2,
                var_in=float(m.group(1)) ** 2 / h0 ** 2)


# ---- the loop ----------------------------------------------------------------------------------
OP_KEYS = ("band", "vctrl", "vbp", "vbn", "f0", "ndiv")
LOOP_KEYS = ("fn_hz", "zeta", "ndiv", "f_ref", "i_cp1", "i_cp2", "k_v", "k_vbp", "gm_b", "c1",
             "c2", "t_rst")


def check_inputs(op, loop):
    """ValueError naming the first missing, non-numeric or out-of-range entry."""
    for name, d, keys in (("op", op, OP_KEYS), ("loop", loop, LOOP_KEYS)):
        if not isinstance(d, dict):
            raise ValueError("%s must be a dict, not %s" % (name, type(d).__name__))
        for k in keys:
            if k not in d:
                raise ValueError("%s has no %r" % (name, k))
            try:
                x = float(d[k])
            except (TypeError, ValueError):
                raise ValueError("%s[%r] = %r is not a number" % (name, k, d[k]))
            if not math.isfinite(x):
                raise ValueError("%s[%r] = %r is not finite" % (name, k, d[k]))
            if k not in ("vbp", "vbn", "vctrl", "band") and x <= 0:
                raise ValueError("%s[%r] = %r must be positive" % (name, k, d[k]))
    if int(op["band"]) != op["band"] or not 0 <= op["band"] <= 7:
        raise ValueError("op['band'] = %r is not a band 0..7" % (op["band"],))
    if not 0 < loop["t_rst"] < 1 / loop["f_ref"]:
        raise ValueError("loop['t_rst'] = %r is not inside a REF period" % (loop["t_rst"],))
    if op["ndiv"] != loop["ndiv"]:
        raise ValueError("op['ndiv'] = %r and loop['ndiv'] = %r differ"
                         % (op["ndiv"], loop["ndiv"]))


def shaping(loop, f):
    """Type-II loop with the zero (second order) and C2's pole on the proportional path:
    open loop G = wN^2/s^2 + 2 zeta wN/(s (1 + s/p2)), p2 = gm_b/c2. Returns the closed loop's
    transfer to the output phase from a phase at the VCO (1/(1+G)), from a current into VCTRL
    (rad/A) and into VBP (rad/A), and from a phase at the PFD's FB input, per unit of output
    phase (G/(1+G))."""
    s = 2j * np.pi * np.asarray(f, float)
    wn = 2 * np.pi * loop["fn_hz"]
    g = wn ** 2 / s ** 2 + 2 * loop["zeta"] * wn / (s * (1 + s * loop["c2"] / loop["gm_b"]))
    hv = 1 / (1 + g)
    h1 = 2 * np.pi * loop["k_v"] / (loop["c1"] * s * s) * hv
    h2 = 2 * np.pi * loop["k_vbp"] / (s * (loop["gm_b"] + s * loop["c2"])) * hv
    return dict(vco=hv, vctrl=h1, vbp=h2, ref=g / (1 + g))


def rms_jitter(f, s_phi, f0):
    """sigma_t = sqrt(integral of S_phi df) / (2 pi f0), S_phi = 2 L (rad^2/Hz, one-sided)."""
    return math.sqrt(np.trapezoid(s_phi, f)) / (2 * math.pi * f0)


def _loglog(f, fs, ys):
    """Log-log interpolation of a positive spectrum."""
    return np.exp(np.interp(np.log(f), np.log(fs), np.log(np.maximum(ys, 1e-300))))


def estimate(ctx, op, loop):
    """Integrated rms jitter (ps, 10 kHz..100 MHz at op's f0) by source, with each source's
    L(f) (dBc/Hz). The reference is taken noise-free."""
    check_inputs(op, loop)
    meter = ngrun.Meter()
    with meter:
        ring = Ring(ctx)
        r = isf(ctx, ring, op)
        pts = bias_points(ring, r)
        vcm = float(np.mean(0.5 * (r["v"]["op"] + r["v"]["on"])))

        def stages_lines():
            rn = ring_noise(ctx, ring, pts, r["tl"])
            ln = lines_noise(ctx, ring, op, loop, rn["g"], vcm)
            return rn, ln, pump_admittance(ctx, op, ln["vals"], ln["cpc"])
        # obuf beside the chain of the ring's stages, the lines and the pumps
        (rn, ln, (y1, y2)), ob = ngrun.side_by_side(stages_lines, lambda: obuf_noise(ctx, vcm))

    fw = ln["f"]
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 401)
    h = shaping(loop, f)
    d = loop["t_rst"] * loop["f_ref"]
    hv2 = np.abs(h["vco"]) ** 2
    w2 = (2 * np.pi * f) ** 2
    src = {}
    # ring: stage devices through the ISF, and the VBF generator through the lines
    ring_rate = _loglog(f, rn["f"], rn["white"] + rn["flicker"])
    src["ring"] = (ring_rate / w2 + _loglog(f, fw, ln["fn"]["ring"]) / f ** 2) * hv2 \
        + _loglog(f, fw, ln["ic"]["ring"]) * np.abs(h["vctrl"]) ** 2
    # bias: its noise on VBP and VBN, and what its clamps and lf leak into VCTRL
    src["bias"] = _loglog(f, fw, ln["fn"]["bias"]) / f ** 2 * hv2 \
        + _loglog(f, fw, ln["ic"]["bias"]) * np.abs(h["vctrl"]) ** 2
    # pumps: the idle outputs' noise while both pulses last (t_rst a REF period), folded,
    # and what the idle pumps and ilock (off) leak into VCTRL and VBP
    on1 = _fold(fw, y1 ** 2 * ln["vr1"], loop["t_rst"], loop["f_ref"])
    on2 = _fold(fw, y2 ** 2 * ln["vr2"], loop["t_rst"], loop["f_ref"])
    src["pump"] = (_loglog(f, fw, on1 + ln["ic"]["pump"]) * np.abs(h["vctrl"]) ** 2
                   + _loglog(f, fw, on2) * np.abs(h["vbp"]) ** 2
                   + _loglog(f, fw, ln["fn"]["pump"]) / f ** 2 * hv2)
    # div and obuf: each buffer's edge jitter is its input noise over the ring's slope at the
    # crossing (white part folded from up to its bandwidth onto its edge rate); obuf #1 times
    # CKOUT directly, obuf #2 and the divider (taken as much again: a flip-flop and two
    # inverters of like edges) time FB and pass the loop's low-pass
    slope = r["slope"]
    s_in = _loglog(f, ob["f"], ob["s_in"])
    white_in = ob["var_in"]
    st1 = (s_in + 2 * white_in / op["f0"]) / slope ** 2
    st2 = 2 * (s_in + 2 * white_in / loop["f_ref"]) / slope ** 2
    src["div_obuf"] = (2 * np.pi * op["f0"]) ** 2 * (st1 + st2 * np.abs(h["ref"]) ** 2)

    by = {k: rms_jitter(f, v, op["f0"]) * 1e12 for k, v in src.items()}
    total = math.sqrt(sum(x * x for x in by.values()))
    fo = np.logspace(math.log10(F_LO), math.log10(F_HI), 81)
    l_dbc = {k: 10 * np.log10(_loglog(fo, f, v) / 2) for k, v in src.items()}
    # the ISF against the measured gains: the ring's rate per volt along VCTRL and on VBP alone
    a = ln["vals"]
    kv_isf = -(rn["g"]["vbp"] * a["a_vbp"] + rn["g"]["vbn"] * a["a_vbn"]
               + rn["g"]["vbf"] * a["a_vbf"]) / (2 * np.pi)
    kvbp_isf = -(rn["g"]["vbp"] + rn["g"]["vbf"] * a["b_vbf"]) / (2 * np.pi)
    if abs(kv_isf / loop["k_v"] - 1) > KV_CHECK:
        raise ngrun.SimError("jitter: K_V from the ISF %.3g GHz/V against the loop's %.3g GHz/V"
                             % (kv_isf / 1e9, loop["k_v"] / 1e9))
    gam = []
    for s in range(2):
        wgt = _weights(r["x"][s])
        q = r["cnode"][s] * r["swing"][s]
        gam.append(dict(stage=r["kicked"][s] + 1,
                        gamma_rms=q * math.sqrt(np.sum(wgt * r["h"][s] ** 2)),
                        gamma_dc=q * float(np.sum(wgt * r["h"][s])), c_node=r["cnode"][s],
                        swing=r["swing"][s]))
    cpu = meter.cpu
    note = ("jitter %.3f ps rms, %g Hz..%g Hz at %.4g GHz (ring %.3f, pump %.3f, bias %.3f, "
            "div_obuf %.3f ps); reference taken noise-free. Ring free-running at %.4g GHz (op "
            "%.4g GHz), L(1 MHz) %.1f dBc/Hz from its stages. ISF from %d kicks of %.3g fC, fit "
            "rms %.2g ps; K_V from the ISF %.2f GHz/V (loop %.2f), K_VBP %.2f GHz/V (loop %.2f). "
            "Gamma_rms/Gamma_dc: %s. Loop fN %.3g MHz, zeta %.3g; pumps on %.3g of each REF "
            "period (CPC %d). ngspice %.0f CPU s." % (
                total, F_LO, F_HI, op["f0"] / 1e9, by["ring"], by["pump"], by["bias"],
                by["div_obuf"], 1e-9 / r["per"], op["f0"] / 1e9,
                10 * np.log10(_loglog(np.array([1e6]), rn["f"], rn["white"] + rn["flicker"])[0]
                              / (2 * np.pi * 1e6) ** 2 / 2),
                len(r["tk"]), Q_KICK * 1e15, r["fit_rms"] * 1e12, kv_isf / 1e9, loop["k_v"] / 1e9,
                kvbp_isf / 1e9, loop["k_vbp"] / 1e9,
                ", ".join("stage %d %.3f/%.3f" % (g["stage"], g["gamma_rms"], g["gamma_dc"])
                          for g in gam),
                loop["fn_hz"] / 1e6, loop["zeta"], d, ln["cpc"], cpu))
    return dict(jitter_ps=total, by_source=by, f=fo, l_dbc=l_dbc, note=note,
                detail=dict(gamma=gam, kv_isf=kv_isf, kvbp_isf=kvbp_isf, f_ring=1.0 / r["per"],
                            fit_rms=r["fit_rms"], cpu_s=cpu, cpc=ln["cpc"]))


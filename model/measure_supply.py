"""The ring's frequency pushing by a VDD step in the loop's own configuration (K2)."""
import re

import numpy as np

from model.ctx import ngrun

DV = 10e-3            # V, VDD step
T_RISE = 0.1e-9       # its rise
T_HOLD = 3e-9         # VCTRL held while the ring starts from the operating point
T_STEP = 10e-9        # VDD step; f before it over T_BEFORE
T_BEFORE = 2e-9
T_AFTER = 30e-9       # over the bias amplifier's settling
T_SETTLED = 4e-9      # settled: the last of T_AFTER
T_AVG = 1e-9          # peak: f averaged over this (about four ring periods)
STEP = 2.5e-12        # as the whole deck (known facts: larger steps go NaN)
STEP_FF = 1.25e-12    # fast models: 2.5 ps stopped at ff (notes/model-supply-ff-timestep.md)
G_HOLD = 5e-3         # S, VCTRL's hold before T_HOLD


def _cells(ctx, band, cpc):
    """bias, lf, cp and ilock idle, ring and both obuf, wired as in spice/pll.sp: PFD off (UP = DN
    = 0), FL_EN = 0 (injection cut, as in lock), PRESET = 0; inputs at the logic's VDD levels."""
    b = ["VDD" if (band >> k) & 1 else "0" for k in range(3)]
    c = ["VDD" if (cpc >> k) & 1 else "0" for k in range(6)]
    return ("xcp 0 VDD 0 VDD %s VBN VCTRL VBP VDD 0 cp\n" % " ".join(c) +
            "xlf VCTRL VBP 0 VDD 0 lf\n"
            "xbias VCTRL VDD VBP VBN VDD 0 bias\n"
            "xring VBP VBN %s OP ON VDD 0 ring\n" % " ".join(b) +
            "xob1 OP ON CKOUT VDD 0 obuf\n"
            "xob2 OP ON CKDIV VDD 0 obuf\n"
            "xil 0 0 0 VBP VBN VCTRL VDD 0 ilock\n"
            "Cload CKOUT 0 20f\n"
            "* wiring between blocks, as spice/pll.sp\n" +
            "".join("Cw_%s %s 0 {cwire}\n" % (n.lower(), n)
                    for n in ("VBN", "VCTRL", "VBP", "OP", "ON", "CKDIV", "CKOUT")))


def _op(ctx, name, band, cpc, vctrl):
    """Every node at VCTRL held, the ring balanced (.op)."""
    d = ("* supply step: operating point at VCTRL %.5f, band %d\n" % (vctrl, band) + ctx.incl() +
         "Vdd VDD 0 {vdd}\nVc VCTRL 0 %.6f\n" % vctrl + _cells(ctx, band, cpc) +
         ".nodeset v(xbias.x)=%.4f v(VBP)=%.4f v(xbias.y)=0.3 v(xcp.vr1)=%.4f v(xcp.vr2)=%.4f\n"
         % (vctrl, vctrl, vctrl, vctrl) +
         ".option rshunt=1e9 itl1=500 noopiter\n.control\nop\nprint all\n.endc\n.end\n")
    log = ctx.run(name, d)
    nodes = {}
    for k, v in re.findall(r"^(v?\(?[a-z][a-z0-9_.]*\)?)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        k = k.replace("v(", "").replace(")", "")
        nodes[k] = float(v)
    for k in ("vbp", "vbn", "op", "on", "xbias.y"):
        if k not in nodes:
            raise ngrun.SimError("%s: no %s in the operating point" % (name, k))
    nodes["vctrl"] = vctrl
    nodes["vdd"] = ctx.vdd          # uic: capacitors to VDD start from VDD's IC
    return nodes


def step_for(ctx):
    """The longest step that holds on the corner's models."""
    m = re.search(r"7nm_(\w+)\.pm", open(ctx.header).read())
    if not m:
        raise ngrun.SimError("supply: no ASAP7 model file named in %s" % ctx.header)
    return STEP_FF if m.group(1).upper() == "FF" else STEP


def deck(ctx, band, cpc, vctrl, ics, name, step=STEP):
    d = ["* Godwit-clock supply step: VDD +%g mV in %g ns, band %d, VCTRL on C1 (bench model)"
         % (DV * 1e3, T_RISE * 1e9, band), ctx.incl().rstrip(), ".option method=trap",
         "Vdd VDD 0 pwl(0 {vdd} %.6g {vdd} %.6g {vdd+%g})" % (T_STEP, T_STEP + T_RISE, DV),
         _cells(ctx, band, cpc).rstrip(),
         "* start-up aid: VCTRL held until T_HOLD, then on C1 alone",
         "Bhold VCTRL 0 i = (time < %.6g) ? %g*(v(VCTRL)-%.6f) : 0" % (T_HOLD, G_HOLD, vctrl)]
    st = dict(ics)
    st["op"] += 0.1                 # ring kick
    st["on"] -= 0.1
    items = sorted(st.items())
    for k in range(0, len(items), 6):
        d.append(".ic " + " ".join("v(%s)=%.7g" % kv for kv in items[k:k + 6]))
    tend = T_STEP + T_AFTER
    d += [".save v(OP) v(ON) v(VCTRL) v(VBP) v(VBN) v(VDD)",
          ".tran %.4g %.6g 0 %.4g uic" % (step, tend, step),
          ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          "wrdata %s.dat v(OP) v(ON) v(VCTRL) v(VBP) v(VBN) v(VDD)" % name, ".endc", ".end"]
    return "\n".join(d) + "\n", tend


def push(ctx, band, cpc, vctrl, name="supply"):
    """The ring's fractional frequency change after the step, period by period (t from the step's
    onset), its peak (averaged over T_AVG) and settled value, and the drift before the step."""
    ics = _op(ctx, name + "_op", band, cpc, vctrl)
    tend = T_STEP + T_AFTER

    ctx.run(name, deck(ctx, band, cpc, vctrl, ics, name, step_for(ctx))[0], tend=tend)
    w = ctx.data(name)
    t = w["time"]
    c = ngrun.edges(t, w["v(op)"] - w["v(on)"], 0.0)
    pre = c[(c >= T_STEP - T_BEFORE) & (c <= T_STEP)]
    if len(pre) < 5 or c[-1] < tend - 1e-9:
        raise ngrun.SimError("%s: the ring gave %d periods before the step, last edge at %.3g s"
                             % (name, len(pre) - 1, c[-1] if len(c) else 0.0))
    f0 = (len(pre) - 1) / (pre[-1] - pre[0])
    h = len(pre) // 2
    drift = ((len(pre) - 1 - h) / (pre[-1] - pre[h])) / (h / (pre[h] - pre[0])) - 1
    post = c[c >= pre[-1]]
    tm = 0.5 * (post[1:] + post[:-1]) - T_STEP
    frac = 1.0 / np.diff(post) / f0 - 1.0
    frac, tm = frac[tm > 0], tm[tm > 0]
    # peak over T_AVG windows: whole periods counted, so numerical jitter averages out
    avg = []
    for a in post[post <= post[-1] - T_AVG]:
        sel = post[(post >= a) & (post <= a + T_AVG)]
        avg.append((len(sel) - 1) / (sel[-1] - sel[0]) / f0 - 1.0)
    avg = np.array(avg)
    i = int(np.argmax(np.abs(avg)))
    tail = post[post >= tend - T_SETTLED]
    settled = (len(tail) - 1) / (tail[-1] - tail[0]) / f0 - 1.0
    vc = w["v(vctrl)"]
    return dict(t=np.r_[0.0, tm], frac=np.r_[0.0, frac], f_before=f0, peak=float(avg[i]),
                settled=float(settled), drift=float(drift),
                vctrl_move=float(np.interp(tend, t, vc) - np.interp(T_STEP, t, vc)))

#!/usr/bin/env python3
"""Ring bench: ring and bias in every band over the usable VCTRL range, K_V, K_VBP, the VBP window, clamps and kicks."""
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait, FIRST_COMPLETED

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402
from bench_time import print_bench_time  # noqa: E402

T0 = time.time()

WD = os.environ["SIGNOFF_DIR"]
HDR = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NET = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
VLO = 0.15            # usable VCTRL range, fast end; raised to the fast clamp's level where
                      # that holds a pump's 100 uA above it (vclamp("lo"), measured first by main)
VLO_SPEC = VLO
NPAR = 2              # ngspice processes at once
FAIL = []
FREF = 0.25           # GHz
NS = range(8, 17)     # divide ratios of the targets
RUN_S = {}            # ngspice wall seconds by run (two run at a time)

# Transient sizing (notes/ring-bench-timestep.md): the longest safe step follows the devices'
# speed, 2.7 ps at band 7's 6.2 GHz, as the model's ring decks (4.1 ps stopped at tt); a run that
# stops early fails the bench.
STEP_MAX = [2.7e-12]  # set from band 7's preset frequency once measured
STEP_REF, F7_REF = 2.7e-12, 6.2e9
STEP_LIM = (1.5e-12, 3.2e-12)
STEP_FINER = 2        # runs again at a finer step where a period came out short of SPP steps
SPP = 50              # steps a measured period (trap, frequency)
SPP_MARGIN = 1.15     # the period may come out 15 % shorter than estimated
T_KICK = 0.15e-9      # start-up kick into OP

# Stepped runs (notes/ring-bench-stepped.md): the ring runs on from level to level of one transient
# and an XSPICE counter of OP - ON crossings moves to the next level after a set count of them.
KBAND = 2             # crossings a level where the band steps by one: its first whole period
KVBP = 3              # where VBP or several bands step: the first whole period settles (up to
                      # 1 % off after a VBP step, 17 % after band 7 to 0), the second is measured
NSTART_X = 5          # start-up crossings before the first measured level
CAP = 4.0             # stop time over the estimated length of the run
NDEAD = 8             # estimated periods without a crossing: the ring has stopped
TDEAD = (5e-9, 200e-9)

# VBP with VBN held at its V_PRE value, around the replica's VBP (A1): K_VBP from +-0.02 V, and the
# window over which f falls monotonically with VBP; VBP is floored at VSS.
DV_DOWN = (-0.02, -0.15, -0.35)
DV_UP = (0.02, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35)

try:
    VDD = ngrun.header_param(HDR, "vdd")
except ngrun.SimError as e:
    sys.exit("ring bench: %s" % e)
# usable VCTRL range, slow end: the level where this corner's slow clamp holds a pump's 100 uA
# (vclamp("hi"), measured first by main); the loop cannot take VCTRL above it
VHI = None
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
    ngrun.spiceinit(WD)


def ngspice(name, deck, tend=None):
    """ngrun.run in WD: the log, or None with the failure recorded."""
    t0 = time.time()
    try:
        return ngrun.run(WD, name, deck, tend)
    except ngrun.SimError as e:
        FAIL.append(str(e))
        return None
    finally:
        RUN_S[name] = RUN_S.get(name, 0.0) + time.time() - t0


def get(log, key):
    m = re.search(r"^%s\s*=\s*([0-9.eE+-]+)" % re.escape(key), log or "", re.M)
    return float(m.group(1)) if m else None


def set_step(f7):
    """STEP_MAX from band 7's preset frequency f7 (Hz), a measure of the devices' speed."""
    STEP_MAX[0] = min(max(STEP_REF * F7_REF / f7, STEP_LIM[0]), STEP_LIM[1])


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


# ---- operating points, as nodesets ----------------------------------------------------------
# Without a nodeset for every node a ring deck's op took 400 to 900 Newton iterations (the ring and
# the obuf latches sit at metastable points). noopiter: the bias's VCTRL comparators leave a node
# without conductance at the first plain Newton step ("singular matrix", then gmin stepping
# converged), so every op starts with gmin stepping.
OPT_OP = ".option rshunt=1e9 itl1=500 noopiter\n"
_OPS, _OPS_LOCK = {}, threading.Lock()
VREF = None           # VCTRL of the ring ops (V_PRE), set by main


def cached_op(key, make):
    """make() once per key (one at a time per key), its result kept."""
    with _OPS_LOCK:
        ent = _OPS.setdefault(key, [threading.Lock(), None])
    with ent[0]:
        if ent[1] is None:
            ent[1] = make(len(_OPS))
        return ent[1]


def parse_nodes(log, pat=r"[a-z][a-z0-9_.]*"):
    return dict((k, float(v)) for k, v in
                re.findall(r"^(%s)\s*=\s*([-+0-9.eE]+)\s*$" % pat, log or "", re.M) if "#" not in k)


def bias_op(vc):
    """.op of bias alone at VCTRL = vc: {node: V} of VBP, VBN and every node inside bias. A deck of
    ring + loads + bias started from nodeset() alone lost its op (NaN) at ff, band 5, VCTRL =
    VDD - 0.22 (review R8); from these it converges."""
    def make(k):
        name = "bop%d" % k
        d = head("ring bench: %s, bias alone at VCTRL %.5f" % (name, vc))
        d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vc
        d += "Xb vc en vbp vbn vdd 0 bias\n" + nodeset(vc)
        d += OPT_OP + ".control\nop\nprint all\n.endc\n.end\n"
        nodes = parse_nodes(ngspice(name, d), r"vbp|vbn|xb\.[a-z0-9_]+")
        if "vbp" not in nodes or "vbn" not in nodes:
            FAIL.append("%s: no operating point" % name)
        return nodes
    return cached_op(("bias", HDR, round(vc, 5)), make)


def ring_body(b, drive, extra, ns):
    """Ring + loads in band b; drive: ("bias", VCTRL) for ring + bias at a DC VCTRL, or ("hold",
    VBP, VBN) for the ring alone on two sources; ns: the nodeset line."""
    d = "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\n" + bandsrc(b)
    if drive[0] == "bias":
        d += "Ven en 0 {vdd}\nVc vc 0 %.5f\nXb vc en vbp vbn vdd 0 bias\n" % drive[1]
    else:
        d += "Vbp vbp 0 %.6f\nVbn vbn 0 %.6f\n" % drive[1:]
    return d + ns + extra + "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD


def ring_op(b, vc=None):
    """.op of bias + ring + loads in band b at VCTRL = vc (VREF if None): {node: V} of every node
    but the sources', and the ring's supply current under "i" (empty when it failed)."""
    vc = VREF if vc is None else vc
    def make(k):
        name = "rop%d" % k
        d = head("ring bench: %s, band %d at VCTRL %.5f" % (name, b, vc))
        ns = bias_nodeset(vc) if vc == VREF else ring_nodeset(b, ("bias", vc))
        d += ring_body(b, ("bias", vc), "", ns)
        d += OPT_OP + ".control\nop\nprint all\n.endc\n.end\n"
        log = ngspice(name, d)
        nodes = parse_nodes(log)
        for n in ("vc", "vdd", "vddr", "vddo", "en", "b0", "b1", "b2"):
            nodes.pop(n, None)
        i = get(log, "vddr#branch")
        if "op" not in nodes or i is None:
            return {}
        nodes["i"] = -i
        return nodes
    return cached_op(("ring", HDR, b, round(vc, 5)), make)


def ring_nodeset(b, drive):
    """nodeset for a ring deck: the band's ring op at this VCTRL where there is one, else the
    band's ring op at VREF with the bias's nodes at this VCTRL (or the held VBP, VBN). At the
    slow end the bias's nodes alone lost the op (NaN) at ff (review R8) and in ss at -40 C,
    0.735 V (drift bench); with the ring's nodes from VREF both converged."""
    if drive[0] == "bias":
        bn = bias_op(drive[1])
        if "vbp" not in bn:
            return nodeset(drive[1])
    else:
        bn = {"vbp": drive[1], "vbn": drive[2]}
    n = {}
    own = ("ring", HDR, b, round(drive[1], 5))
    if drive[0] == "bias" and own in _OPS and _OPS[own][1]:
        n.update(_OPS[own][1])
    else:
        if VREF is not None:
            n.update(ring_op(b))
        n.update(bn)
    n.pop("i", None)
    return ".nodeset " + " ".join("v(%s)=%.6f" % kv for kv in sorted(n.items())) + "\n"


def bias_nodeset(vc):
    """nodeset line from bias_op(vc), or the rough guess when that failed (failure recorded)."""
    n = bias_op(vc)
    if "vbp" not in n:
        return nodeset(vc)
    return ".nodeset " + " ".join("v(%s)=%.6f" % kv for kv in sorted(n.items())) + "\n"


# ---- V_PRE from lf with PRESET = 1 ------------------------------------------------------------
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


# ---- stepped runs ------------------------------------------------------------------------------
def pwl(vals):
    """B-source expression: vals[k] while the level v(lev) is k."""
    pts = []
    for k, v in enumerate(vals):
        pts += ["%g,%.6g" % (k - 0.45, v), "%g,%.6g" % (k + 0.45, v)]
    return "pwl(v(lev)," + ",".join(pts) + ")"


def counter(nlev, kper, tdead):
    """Level counter (synchronous, so the level never glitches) and watchdog."""
    nb = nlev.bit_length()             # level nlev (past the last) must be reachable
    dl = "rise_delay=1e-12 fall_delay=1e-12"
    d = "* level counter: a level lasts %d rising crossings of OP - ON\n" % kper
    # OP - ON through a latch with 40 mV of hysteresis (adc_bridge alone counted a slow edge twice)
    d += "Edd dd 0 op on 1\nEdn dn 0 on op 1\nAadc [dd dn] [sh rh] adcb\n"
    d += ".model adcb adc_bridge(in_low=0.02 in_high=0.02 %s)\n" % dl
    d += "Ash sh rh one nul nul dg dgb srl\n"
    d += ".model srl d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 %s)\n" % dl
    d += "Adiv dg ck fdv\n.model fdv d_fdiv(div_factor=%d high_cycles=1 i_count=0 %s)\n" % (kper, dl)
    d += "Ahi one pull1\n.model pull1 d_pullup(load=1e-15)\nAlo nul pull0\n.model pull0 d_pulldown(load=1e-15)\n"
    t = "one"
    for k in range(nb):
        d += "At%d %s ck nul nul q%d qb%d tff\n" % (k, t, k, k)
        if k + 1 < nb:
            d += "Aa%d [%s q%d] t%d and2\n" % (k, t, k, k + 1)
            t = "t%d" % (k + 1)
    d += ".model tff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 %s)\n" % dl
    d += ".model and2 d_and(%s)\n" % dl
    d += "Adac [%s] [%s] dacb\n" % (" ".join("q%d" % k for k in range(nb)), " ".join("a%d" % k for k in range(nb)))
    # levels change in 20 ps: in 2 ps a band or VBP step stopped runs on "timestep too small" at 5 ps
    d += ".model dacb dac_bridge(out_low=0 out_high=1 t_rise=2e-11 t_fall=2e-11)\n"
    d += "Blev lev 0 v=" + "+".join("%d*v(a%d)" % (2 ** k, k) for k in range(nb)) + "\n"
    # watchdog (an analog timer reset at every edge doubled the run's cost; ticks from d_osc stopped
    # runs on "timestep too small, cause unrecorded"): a crossing clears a count of ticks from a
    # pulse source every tdead/4; the fourth tick raises dead
    d += "* watchdog: %.4g ns without a crossing raises dead\n" % (tdead * 1e9)
    d += "Vtk tka 0 pulse(0 1 %.6g 20p 20p %.6g %.6g)\nAtk [tka] [tick] adct\n" % (tdead / 8, tdead / 8, tdead / 4)
    d += ".model adct adc_bridge(in_low=0.5 in_high=0.5 %s)\n" % dl
    d += "Adly dg dgd dly\n.model dly d_buffer(rise_delay=5e-12 fall_delay=5e-12)\n"
    d += "Axe [dg dgd] clr xo\n.model xo d_xor(%s)\n" % dl
    d += "Aw0 one tick nul clr w0 w0b tff\nAw1 one w0b nul clr w1 w1b tff\nAw2 one w1b nul clr w2 w2b tff\n"
    d += "Awd [w2] [dead] dacb\n"
    return d


def rising(t, x, hyst=0.02):
    """Rising zero crossings of x, each after x was below -hyst (as the level counter sees them)."""
    up, down = ngrun.edges(t, x, 0.0, True), ngrun.edges(t, x, -hyst, False)
    out, last = [], -1.0
    for u in up:
        if np.any((down > last) & (down < u)):
            out.append(u)
            last = u
    return np.array(out)


def stepped(name, drive, levels, fest, start=None, must_run=True, extra=""):
    """One transient through levels [(band, dv)], dv added to the held VBP (drive ("hold", VBP,
    VBN)) or 0 (drive ("bias", VCTRL)); start-up levels at start (default levels[0]) come first.
    fest: estimated frequency (Hz) of each level, start included first. Returns [(f_Hz, I_ring_A)]
    a level, from its last whole period. A ring that stops (watchdog) or runs past the stop time
    reads f = 0 from that level on where not must_run; where must_run that fails the bench
    (recorded) and None is returned, as for a lost run."""
    start = start or levels[0]
    steps = list(zip([start] + list(levels), levels))
    kper = KBAND if all(a[1] == b[1] and abs(a[0] - b[0]) <= 1 for a, b in steps) else KVBP
    nstart = 1 + -(-(NSTART_X - 1) // kper)     # the first level lasts one crossing
    lv = [start] * nstart + list(levels)
    per = [1.0 / fest[0]] * nstart + [1.0 / f for f in fest[1:]]
    n = len(lv)
    tdead = min(max(NDEAD * max(per), TDEAD[0]), TDEAD[1])
    tcap = T_KICK + CAP * kper * sum(per) + tdead
    st = min(STEP_MAX[0], min(per) / (SPP * SPP_MARGIN))
    for attempt in range(STEP_FINER + 1):
        d = head("ring bench: %s, %s, levels %s" % (name, " ".join("%s" % x for x in drive),
                                                        " ".join("%d/%+.3f" % x for x in lv)))
        d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\n"
        if drive[0] == "bias":
            d += "Ven en 0 {vdd}\nVc vc 0 %.5f\nXb vc en vbp vbn vdd 0 bias\n" % drive[1]
            d += ring_nodeset(lv[0][0], drive)
        else:
            vbp = [max(drive[1] + dv, 0.0) for _, dv in lv]
            d += "Bvbp vbp 0 v=%s\nVbn vbn 0 %.6f\n" % (pwl(vbp), drive[2])
            d += ring_nodeset(lv[0][0], ("hold", vbp[0], drive[2]))
        for k in range(3):
            bits = [(b >> k) & 1 for b, _ in lv]
            d += ("Vb%d b%d 0 %g\n" % (k, k, VDD * bits[0]) if len(set(bits)) == 1 else
                  "Bb%d b%d 0 v=%g*%s\n" % (k, k, VDD, pwl(bits)))
        d += extra + "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD
        d += "* start-up kick\nIk op 0 pulse(0 200u 10p 5p 5p 30p 1)\n" + counter(n, kper, tdead)
        d += ".option method=trap rshunt=1e9 itl1=500 noopiter\n.tran %.4g %.4g 0 %.4g\n" % (st, tcap, st)
        d += (".control\nstop when v(lev) > %g\nstop when v(dead) > 0.5\nrun\nset wr_singlescale\n"
              "set wr_vecnames\nwrdata %s.txt v(op) v(on) v(lev) v(dead) i(vddr)\n.endc\n.end\n" % (n - 0.5, name))
        t0 = time.time()
        try:
            ngrun.run(WD, name, d, tcap)
            w = ngrun.wrdata(os.path.join(WD, name + ".txt"))
        except ngrun.SimError as e:
            RUN_S[name] = RUN_S.get(name, 0.0) + time.time() - t0
            FAIL.append(str(e))
            return None
        RUN_S[name] = RUN_S.get(name, 0.0) + time.time() - t0
        t, x, lev = w["time"], w["v(op)"] - w["v(on)"], w["v(lev)"]
        iv = -w[[k for k in w if "vddr" in k][0]]
        tc = rising(t, x)
        lc = np.interp(tc, t, lev)
        q = np.concatenate([[0.0], np.cumsum(0.5 * (iv[1:] + iv[:-1]) * np.diff(t))])   # charge
        out, coarse, why = [], None, None
        for s in range(nstart, n):
            c = tc[(lc > s - 0.5) & (lc < s + 0.5)]
            if lev[-1] > s + 0.5 and len(c) != kper:
                FAIL.append("%s: level %d held %d crossings, not %d" % (name, s, len(c), kper))
                return None
            if lev[-1] < s + 0.5:
                why = "watchdog, no crossing in %.3g ns" % (tdead * 1e9) if w["v(dead)"][-1] > 0.5 else \
                      "stop time %.4g ns reached" % (tcap * 1e9)
                break
            m = (t >= c[-2]) & (t <= c[-1])
            if m.sum() < SPP:
                coarse = max(coarse or 0, SPP * SPP_MARGIN / m.sum())
            out.append((1.0 / (c[-1] - c[-2]), (np.interp(c[-1], t, q) - np.interp(c[-2], t, q)) / (c[-1] - c[-2])))
        if coarse:
            if attempt < STEP_FINER:
                print("# %s: a period under %d steps at %.3g s a step: again at %.3g s"
                      % (name, SPP, st, st / coarse))
                st /= coarse
                continue
            FAIL.append("%s: under %d steps a period at a %.3g s step" % (name, SPP, st))
            return None
        if why:
            print("# %s: the ring stopped at level %d (%s)" % (name, len(out), why))
            if must_run:
                FAIL.append("%s: the ring does not run at level %d of %s (%s)" % (name, len(out), levels, why))
                return None
            out += [(0.0, 0.0)] * (len(levels) - len(out))
        return out


# ---- gm_b at V_PRE ----------------------------------------------------------------------------
def gmb(vp):
    d = head("ring bench: gm_b of bias VBP output at V_PRE (.ac, 1 A into VBP)")
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vp + bandsrc(7)
    d += ring_nodeset(7, ("bias", vp))
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Iac 0 vbp dc 0 ac 1\n" + OPT_OP
    d += ".control\nac lin 1 1k 1k\nlet zr = mag(v(vbp))\nprint zr\n.endc\n.end\n"
    z = get(ngspice("gmb", d), "zr")
    if z is None:
        FAIL.append("gmb: no result")
        return None
    return 1.0 / z


# ---- VBP clamp: 1 mA into VBP -----------------------------------------------------------------
def clamp():
    d = head("ring bench: VBP with 1 mA pushed into it (bias at the slow end, VCTRL = %.5f)" % VHI)
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % VHI + bandsrc(0)
    d += ring_nodeset(0, ("bias", VHI))
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Ipush 0 vbp dc 1m\n" + OPT_OP + ".control\nop\nprint v(vbp)\n.endc\n.end\n"
    v = get(ngspice("clamp", d), "v(vbp)")
    if v is None:
        FAIL.append("clamp: no result")
    return v


# ---- VBP kick: the worst first DN pulse with fast lock, and the ring cycle by cycle -------------
KICK_I = 1e-3         # into VBP (resistor pump + I_LOCK2 are ~0.1 mA today; designed for 1 mA)
KICK_T = 4e-9         # the longest first DN pulse
KICK_AFTER = 1.5      # periods at the start frequency after the pulse (a stopped ring shows as a gap)


def kick(name, vc0, fest):
    """Band 0, bias + ring + lf (C1 on VCTRL, C2 on VBP, PRESET = 0), VCTRL starting at vc0 and
    left free on C1 (the clamps act on it). KICK_I pushed into VBP for KICK_T. Returns the lowest
    instantaneous frequency (GHz) over the cycles from the pulse start to the end (a final gap
    without a crossing counts as a cycle), the highest VBP and VCTRL; None when the run was lost."""
    per = 1.0 / fest
    t0 = max(3e-9, 0.6e-9 + 2.5 * per)     # two whole periods before the pulse
    tend = t0 + KICK_T + max(4e-9, KICK_AFTER * per)
    d = head("ring bench: %s, %g mA into VBP for %g ns, band 0, VCTRL from %.4f V" %
             (name, KICK_I * 1e3, KICK_T * 1e9, vc0))
    d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\nVen en 0 {vdd}\nVpr pr 0 0\n" + bandsrc(0)
    d += "Xb vc en vbp vbn vdd 0 bias\nXlf vc vbp pr vdd 0 lf\n" + ring_nodeset(0, ("bias", vc0))
    d += ".ic v(vc)=%.5f\n" % vc0
    d += "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD
    d += "Ik op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    d += "Ipush 0 vbp pulse(0 %g %g 20p 20p %g 1)\n" % (KICK_I, t0, KICK_T)
    st = STEP_MAX[0]
    d += ".option method=trap rshunt=1e9 itl1=500 noopiter\n.tran %.4g %.4g 0 %.4g\n" % (st, tend, st)
    d += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata %s.txt v(op) v(on) v(vbp) v(vc)\n.endc\n.end\n" % name
    t1 = time.time()
    try:
        ngrun.run(WD, name, d, tend)
        w = ngrun.wrdata(os.path.join(WD, name + ".txt"))
    except ngrun.SimError as e:
        FAIL.append(str(e))
        return None
    finally:
        RUN_S[name] = RUN_S.get(name, 0.0) + time.time() - t1
    t, x, vbp, vcc = w["time"], w["v(op)"] - w["v(on)"], w["v(vbp)"], w["v(vc)"]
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


# ---- VCTRL clamps: where ~100 uA from a pump holds VCTRL, and their current inside the range ----
def vclamp(tag, pre=""):
    """DC: bias alone, 100 uA pushed into / pulled out of VCTRL (the clamps carry it all), or
    VCTRL forced at one of the usable range's ends (the clamps' current there; at the slow end,
    the clamp's own level, about the 100 uA that set it)."""
    vset = {"at_vhi": VHI, "at_vlo": VLO}.get(tag)
    src = "Vc vc 0 %.5f\n" % vset if vset is not None else \
        {"hi": "Ic 0 vc dc 100u\n", "lo": "Ic vc 0 dc 100u\n"}[tag]
    d = head("ring bench: VCTRL clamp, %s" % tag)
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + src + "Xb vc en vbp vbn vdd 0 bias\n"
    d += nodeset(0.3) + ".nodeset v(vc)=0.3\n"
    d += OPT_OP + ".control\nop\nprint v(vc)\n"
    d += ("let ic = i(vc)\nprint ic\n" if tag.startswith("at") else "") + ".endc\n.end\n"
    log = ngspice(pre + "vclamp_" + tag, d)
    v = get(log, "ic") if tag.startswith("at") else get(log, "v(vc)")
    if v is None:
        FAIL.append("%svclamp_%s: no result" % (pre, tag))
    return v


# ---- scheduling ---------------------------------------------------------------------------------
def schedule(jobs):
    """Run jobs [(key, deps, fn)] NPAR at a time, each once its deps are done, in list order
    among those ready; fn(res) gets the results so far. Returns {key: result}."""
    res, pending, running = {}, list(jobs), {}
    with ThreadPoolExecutor(NPAR) as ex:
        while pending or running:
            for j in list(pending):
                if len(running) >= NPAR:
                    break
                if all(d in res for d in j[1]):
                    running[ex.submit(j[2], res)] = j[0]
                    pending.remove(j)
            if not running:
                FAIL.append("schedule: jobs left with unmet deps: %s" % [j[0] for j in pending])
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for fu in done:
                res[running.pop(fu)] = fu.result()
    return res


# First guesses (tt, fitted): preset frequency of band b; log slope of f over VCTRL near V_PRE (1/V);
# band 7, slow end over V_PRE: f ratio = (DC ring current ratio) ** 0.7..0.85; log slope of f over
# VBP with VBN held, below and above the replica level (1/V).
def fpre_guess(b):
    return 6.1e9 * 1.25 ** (b - 7)
KV_LOG = 4.5
HI_I_EXP = 0.8
HI_RATIO = 0.13
KVBP_DN, KVBP_UP = 2.5, 3.5
HALVES = ((7, 6, 5, 4), (3, 2, 1, 0))


def main():
    global VREF, VHI, VLO
    os.makedirs(WD, exist_ok=True)
    spiceinit()
    VHI, vlo = vclamp("hi"), vclamp("lo")
    if VHI is None or vlo is None:
        print("FAIL " + FAIL[0], file=sys.stderr)
        sys.exit(1)
    VHI = round(VHI, 5)
    VLO = round(max(VLO_SPEC, vlo), 5)
    vp, ilf = vpre()
    vp = round(min(max(vp, VLO + 0.03), VHI - 0.03), 4)
    VREF = vp
    vm, vpp = round(vp - 0.02, 4), round(vp + 0.02, 4)
    jobs = []

    def add(key, deps, fn):
        jobs.append((key, deps, fn))

    def fpre(r, b):
        """Measured preset frequency of band b (Hz), else the guess."""
        h = r.get("pre_f" if b in HALVES[0] else "pre_s")
        return h[HALVES[0 if b in HALVES[0] else 1].index(b)][0] if h else fpre_guess(b)

    def tune(key, bands, vc, fest, deps=("pre_f", "pre_s")):
        add(key, list(deps), lambda r: stepped("t_" + key, ("bias", vc), [(b, 0) for b in bands],
                                               [fest(r, bands[0])] + [fest(r, b) for b in bands]))

    def pre7(r):
        x = stepped("t_pre_f", ("bias", vp), [(b, 0) for b in HALVES[0]], [fpre_guess(b) for b in (7,) + HALVES[0]])
        if x:
            set_step(x[0][0])
        return x
    add("pre_f", [], pre7)
    tune("pre_s", HALVES[1], vp, lambda r, b: fpre(r, b), deps=("pre_f",))
    add("op", [], lambda r: bias_op(vp))
    add("iop7", [], lambda r: ring_op(7, VHI).get("i", 0) / ring_op(7).get("i", 1) or None)

    def hi(r):
        ratio = r["iop7"] ** HI_I_EXP if r.get("iop7") else HI_RATIO
        return stepped("t_hi", ("bias", VHI), [(b, 0) for b in range(7, -1, -1)],
                       [fpre(r, 7) * ratio] + [fpre(r, b) * ratio for b in range(7, -1, -1)])
    add("hi", ["pre_f", "pre_s", "iop7"], hi)
    for tag, v, dv in (("pm", vm, -0.02), ("pp", vpp, 0.02)):
        for k, h in zip("fs", HALVES):
            tune("%s_%s" % (tag, k), h, v, lambda r, b, dv=dv: fpre(r, b) * math.exp(-KV_LOG * dv))
    for k, h in zip("fs", HALVES):
        tune("lo_" + k, h, VLO, lambda r, b: fpre(r, b) * math.exp(KV_LOG * (vp - VLO)))
    # VBP with VBN held, every band: down from the replica level, then up
    dvs = DV_DOWN + DV_UP

    def fvbp(r, b, dv):
        dv = max(dv, -r["op"]["vbp"])
        return fpre(r, b) * math.exp(-(KVBP_DN if dv < 0 else KVBP_UP) * min(dv, 0.2))
    for b in range(8):
        add("vbp%d" % b, ["op", "pre_f", "pre_s"],
            lambda r, b=b: stepped("vbp%d" % b, ("hold", r["op"]["vbp"], r["op"]["vbn"]),
                                   [(b, dv) for dv in dvs],
                                   [fpre(r, b)] + [fvbp(r, b, dv) for dv in dvs],
                                   start=(b, 0.0), must_run=False))
    add("gmb", ["pre_f"], lambda r: gmb(vp))
    add("clamp", [], lambda r: clamp())
    # band 0 at points where the ring may stop
    add("vcl_hi", [], lambda r: VHI)
    add("vch", ["hi"], lambda r: r["hi"][7])      # band 0 at the slow end, the slow clamp's level
    # band 0 from the start: with 1 mA held in VBP the clamp settles over five periods after a band step
    add("clamp_b0", ["hi"],
        lambda r: stepped("clamp_b0", ("bias", VHI), [(0, 0)], [1.6 * r["hi"][7][0]] * 2,
                          must_run=False, extra="Ipush 0 vbp dc 1m\n")[0])
    add("kick_slow", ["vch"], lambda r: kick("kick_slow", r["vcl_hi"], max(r["vch"][0], 0.05e9)))
    add("kick_pre", ["pre_s"], lambda r: kick("kick_pre", vp, max(0.3e9, fpre(r, 0))))
    add("vcl_lo", [], lambda r: vclamp("lo"))
    add("vcl", ["vcl_lo", "lo_f"],
        lambda r: stepped("vcl", ("bias", r["vcl_lo"]), [(7, 0)], [r["lo_f"][0][0]] * 2, must_run=False)[0])
    add("vcl_at_vhi", [], lambda r: vclamp("at_vhi"))
    add("vcl_at_vlo", [], lambda r: vclamp("at_vlo"))

    # jobs whose inputs were lost are dropped by their own failure (None in, exception out)
    def guard(fn):
        def g(r):
            try:
                return fn(r)
            except (TypeError, KeyError, ZeroDivisionError, IndexError) as e:
                FAIL.append("a job was left out, an input lost (%s: %s)" % (type(e).__name__, e))
                return None
        return g
    res = schedule([(k, d, guard(fn)) for k, d, fn in jobs])
    report(res, vp, vm, vpp, ilf, dvs)


def report(res, vp, vm, vpp, ilf, dvs):
    def band(key, b):
        """(f_Hz, I_A) of band b from a tuning run pair key_f, key_s (or the one run key)."""
        if key in res:
            r = res[key]
            return r[7 - b] if r else None
        h = 0 if b in HALVES[0] else 1
        r = res.get("%s_%s" % (key, "fs"[h]))
        return r[HALVES[h].index(b)] if r else None
    pts = (("lo", VLO), ("pm", vm), ("pre", vp), ("pp", vpp), ("hi", VHI))
    cur = {(k, b): band(k, b) for k, _ in pts for b in range(8)}
    with open(os.path.join(WD, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(8):
            for k, v in pts:
                if cur[(k, b)]:
                    fh.write("%d,%.4f,%.5f\n" % (b, v, cur[(k, b)][0] / 1e9))
    lost = sorted(k for k, v in res.items() if v is None or (isinstance(v, tuple) and None in v))
    lost += ["%s%d" % kb for kb, v in sorted(cur.items()) if v is None]
    if lost:
        FAIL.append("results lost: %s" % " ".join(lost))
    if FAIL:
        for m in FAIL:
            print("FAIL " + m, file=sys.stderr)
        sys.exit(1)
    ghz = lambda k, b: cur[(k, b)][0] / 1e9
    fr = {}
    for b in range(8):
        fs = [ghz(k, b) for k, _ in pts]
        fm, fpre, fp = fs[1:4]
        sw = res["vbp%d" % b]
        fv = dict(zip(dvs, [x[0] / 1e9 for x in sw]))
        fr[b] = dict(fmin=min(fs), fmax=max(fs), fpre=fpre, kv=abs(fp - fm) / 0.04,
                     ipre=cur[("pre", b)][1], kvbp=(fv[-0.02] - fv[0.02]) / 0.04,
                     mono=all(fs[k + 1] < fs[k] for k in range(len(fs) - 1)), fv=fv)
    print("vpre_v = %.4f" % vp)
    print("i_lf_preset_ua = %.3f" % (ilf * 1e6 if ilf else 0))
    print("f_low_ghz = %.4f" % fr[0]["fmin"])
    print("f_high_ghz = %.4f" % fr[7]["fmax"])
    ov = []
    for b in range(7):
        lo, hi = fr[b + 1]["fmin"], fr[b]["fmax"]
        ov.append(100 * (hi - lo) / math.sqrt(hi * lo))
    print("overlap_min_pct = %.2f" % min(ov))
    reach = []
    for b in range(8):
        p = fr[b]["fpre"]
        reach += [100 * (fr[b]["fmax"] / p - 1), 100 * (1 - fr[b]["fmin"] / p)]
    print("preset_reach_pct = %.2f" % min(reach))
    steps = [fr[b + 1]["fpre"] / fr[b]["fpre"] for b in range(7)]
    print("step_max = %.4f" % max(steps))
    print("step_min = %.4f" % min(steps))
    print("monotonic_bands = %d" % sum(fr[b]["mono"] for b in range(8)))
    for b in range(8):
        print("fmin_b%d_ghz = %.4f" % (b, fr[b]["fmin"]))
        print("fmax_b%d_ghz = %.4f" % (b, fr[b]["fmax"]))
        print("fpre_b%d_ghz = %.4f" % (b, fr[b]["fpre"]))
        print("kv_b%d_ghz_per_v = %.3f" % (b, fr[b]["kv"]))
        print("kvbp_b%d_ghz_per_v = %.3f" % (b, fr[b]["kvbp"]))
    print("kvbp_ratio_min = %.3f" % min(fr[b]["kvbp"] / fr[b]["kv"] for b in range(8)))
    # VBP window: from the replica level outward, the levels over which f keeps falling with VBP
    vbp0 = res["op"]["vbp"]
    win = []
    for b in range(8):
        fv = fr[b]["fv"]
        lo = 0.0
        for a, c in zip((0.02,) + DV_DOWN, DV_DOWN):
            if not (fv[c] > fv[a] > 0 and vbp0 + a > 0):
                break
            lo = max(c, -vbp0)
        hi = 0.0
        for a, c in zip((-0.02,) + DV_UP, DV_UP):
            if not (0 < fv[c] < fv[a]):
                break
            hi = c
        win.append((lo, hi))
        print("# VBP, VBN held, band %d (GHz at VBP - %.4f V): %s; monotonic %+.2f .. %+.2f V" %
              (b, vbp0, " ".join("%+.2f:%.3f" % (dv, fv[dv]) for dv in sorted(fv)), lo, hi))
    print("vbp_win_lo_v = %.3f" % max(w[0] for w in win))
    print("vbp_win_hi_v = %.3f" % min(w[1] for w in win))
    # band cover: targets N x 250 MHz against the presets and the usable ranges
    gaps, margins = [], []
    for n in NS:
        ft = n * FREF
        gaps.append(100 * min(abs(ft - fr[b]["fpre"]) for b in range(8)) / ft)
        # stand-in of band search: the band whose preset is nearest the target on a log scale
        b = min(range(8), key=lambda b: abs(math.log(fr[b]["fpre"] / ft)))
        m = 100 * min(fr[b]["fmax"] - ft, ft - fr[b]["fmin"]) / ft
        margins.append(m)
        print("# N %2d target %.3f GHz: preset gap %.1f %%, band %d (%.3f .. %.3f GHz), "
              "margin %.1f %%" % (n, ft, gaps[-1], b, fr[b]["fmin"], fr[b]["fmax"], m))
    print("preset_gap_pct = %.2f" % max(gaps))
    print("band_margin_pct = %.2f" % min(margins))
    print("i_d2_ua = %.2f" % (fr[7]["ipre"] / 4 * 1e6))
    print("gmb_ms = %.4f" % (res["gmb"] * 1e3))
    print("vbp_clamp_v = %.4f" % res["clamp"])
    print("f_clamp_b0_ghz = %.4f" % (res["clamp_b0"][0] / 1e9))
    print("vctrl_clamp_hi_v = %.4f" % res["vcl_hi"])
    print("vctrl_clamp_lo_v = %.4f" % res["vcl_lo"])
    print("i_vclamp_at_vhi_na = %.3f" % (abs(res["vcl_at_vhi"]) * 1e9))
    print("i_vclamp_at_vlo_na = %.3f" % (abs(res["vcl_at_vlo"]) * 1e9))
    print("f_vclamp_hi_b0_ghz = %.4f" % (res["vch"][0] / 1e9))
    print("f_vclamp_lo_b7_ghz = %.4f" % (res["vcl"][0] / 1e9))
    k1, k2 = res["kick_pre"], res["kick_slow"]
    print("kick_fmin_ghz = %.4f" % min(k1[0], k2[0]))
    print("kick_fmin_pre_ghz = %.4f" % k1[0])
    print("kick_fmin_slow_ghz = %.4f" % k2[0])
    print("vbp_kick_max_v = %.4f" % max(k1[1], k2[1]))
    bp = min(range(8), key=lambda b: abs(fr[b]["fpre"] - 4.0))
    print("power_band = %d" % bp)
    print("power_ring_mw = %.4f" % (fr[bp]["ipre"] * VDD * 1e3))
    print("# ngspice seconds by run: " + " ".join("%s %.0f" % kv for kv in sorted(RUN_S.items(), key=lambda kv: -kv[1])))
    print_bench_time(T0)


if __name__ == "__main__":
    main()

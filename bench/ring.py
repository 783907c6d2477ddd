#!/usr/bin/env python3
"""Ring bench (command bench, one run per corner).

Tuning curves of ring + bias per band at the usable VCTRL range's ends (0.15 V, VDD - 0.22 V),
at the preset point V_PRE from lf and at V_PRE +- 0.02 V (K_V); K_VBP per band (ring alone, VBN
held at the bias's value at V_PRE, VBP at its value +- 0.02 V); gm_b of bias's VBP output; the VBP
clamp and the ring at it; the VCTRL clamps of bias (where 100 uA from a pump holds VCTRL, their
current at the range's ends, the ring at both clamp levels); the worst first DN pulse with fast
lock: 1 mA pushed into VBP for 4 ns with lf's C1 and C2 in place, band 0, from V_PRE and from the
slow clamp, the ring's frequency measured cycle by cycle (kick_fmin_ghz: lowest, 0 if the ring
stops); band cover for the targets N x 250 MHz, N = 8..16 (preset_gap_pct, band_margin_pct).
A frequency is the mean of the last NMEAS whole periods of a transient started by a kick, with
NSKIP crossings before them left out as start-up; trap, at least SPP steps a period.
Env: SIGNOFF_DIR (work folder), SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire),
SIGNOFF_NETLIST (subckts ring, bias, lf and, if present, obuf). Writes its decks in SIGNOFF_DIR,
runs ngspice (at most two at a time), prints `name = number`, writes tuning.csv.
Exits non-zero when any simulation fails or a measurement cannot be made.
"""
import os, re, sys, subprocess, math, threading, time
import numpy as np
from concurrent.futures import ThreadPoolExecutor, wait, FIRST_COMPLETED

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_time import print_bench_time  # noqa: E402

T0 = time.time()

WD = os.environ["SIGNOFF_DIR"]
HDR = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NET = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
VLO = 0.15            # usable VCTRL range, low end (fast)
VHI_MARGIN = 0.22     # usable VCTRL range, high end = VDD - 0.22 (slow)
NPAR = 2              # ngspice processes at once
FAIL = []
FREF = 0.25           # GHz
NS = range(8, 17)     # divide ratios of the targets

# Transient sizing. BSIM-CMG through OSDI: a Newton failure on a long step leaves a restart
# point that never converges (ngspice's OSDI load has no predictor step), so the run stops with
# "timestep too small" at the obuf edges (notes/ring-bench-timestep.md). The longest safe step
# follows the devices' speed: 4 ps held at tt (5 ps did not), 5 ps in ss_cold, ff needed 2.5 ps.
STEP_MAX = [4e-12]    # longest step; set from band 7's preset frequency once measured
STEP_REF, F7_REF = 4e-12, 6.2e9      # at tt
STEP_LIM = (1.5e-12, 5e-12)
STEP_RETRY = 2        # a run that stops early: again at half the step, at most twice
SPP = 50              # steps a period (trap, frequency)
SPP_MARGIN = 1.15     # the period may come out 15 % shorter than estimated
NSKIP = 3             # crossings of OP - ON left out as start-up (kick, then two short periods)
NMEAS = 5             # whole periods measured, the last ones of the run
NWIN = 8.0            # periods simulated at the estimate: NSKIP + NMEAS + 1 crossings came by 7.5
NWIN_GUESS = 9.5      # the same where the estimate is a first guess
WIN_FIRST, WIN_MAX = 60e-9, 150e-9   # windows of a point where the ring may stop (clamps):
                                     # fewer crossings in WIN_MAX reads as f = 0
T_KICK = 0.15e-9      # before the kick's first crossing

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

def run(name, deck, tend=None):
    """Write deck, run it; returns the log text and what failed in it (None when nothing did).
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
    if r.returncode != 0 and not late or bad:
        return log, "%s: rc=%d %s" % (name, r.returncode, "; ".join(bad[:3]))
    return log, None

def ngspice(name, deck, record=True, tend=None):
    """run(); record a failure (unless record is False); returns the log text."""
    log, bad = run(name, deck, tend)
    if bad and record:
        FAIL.append(bad)
    return log

def set_step(f7):
    """STEP_MAX from band 7's preset frequency f7 (Hz), a measure of the devices' speed."""
    STEP_MAX[0] = min(max(STEP_REF * F7_REF / f7, STEP_LIM[0]), STEP_LIM[1])

def tran(name, body, step, tend, wr):
    """Transient of body with `.tran step tend 0 step`; when it stops early, again at half the
    step (STEP_RETRY times at most; the log of a stopped run is kept as NAME.stopN.log).
    Returns the waveform array (time, then value pairs of wr as wrdata writes them) and the
    step used, or (None, step) with the failure recorded."""
    txt = os.path.join(WD, name + ".txt")
    steps = [step / 2 ** k for k in range(STEP_RETRY + 1)]
    for k, st in enumerate(steps):
        deck = body + ".option method=trap rshunt=1e9\n.tran %.4g %.4g 0 %.4g\n" % (st, tend, st)
        deck += ".control\nrun\nwrdata %s.txt %s\n.endc\n.end\n" % (name, wr)
        if os.path.exists(txt):
            os.remove(txt)
        log, bad = run(name, deck, tend)
        if stopped_early(log, tend) and k < len(steps) - 1:
            open(os.path.join(WD, "%s.stop%d.log" % (name, k)), "w").write(log)
            continue
        if bad:
            FAIL.append(bad)
        break
    try:
        a = np.loadtxt(txt, ndmin=2)
        if a.shape[0] < 10:
            raise ValueError("%d rows" % a.shape[0])
    except Exception as e:
        FAIL.append("%s: no waveform (%s)" % (name, e))
        return None, st
    return a, st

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

# ---- 0. operating points, as nodesets ----------------------------------------------------------
# Without a nodeset for every node a ring deck's op took 400 to 900 Newton iterations (dynamic gmin
# stepping: the ring and the obuf latches sit at metastable points), about 1.5 s of each run.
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
                re.findall(r"^(%s)\s*=\s*([-+0-9.eE]+)\s*$" % pat, log, re.M) if "#" not in k)

def bias_op(vc):
    """.op of bias alone at VCTRL = vc (guessed by nodeset()); returns {node: V} of VBP, VBN and
    every node inside bias. A deck of ring + loads + bias started from nodeset() alone lost its
    operating point (NaN) at ff, band 5, VCTRL = VDD - 0.22 (review R8); from these it converges."""
    def make(k):
        name = "bop%d" % k
        d = head("ring bench: %s, bias alone at VCTRL %.5f" % (name, vc))
        d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vc
        d += "Xb vc en vbp vbn vdd 0 bias\n" + nodeset(vc)
        d += ".option rshunt=1e9 itl1=500\n.control\nop\nprint all\n.endc\n.end\n"
        nodes = parse_nodes(ngspice(name, d), r"vbp|vbn|xb\.[a-z0-9_]+")
        if "vbp" not in nodes or "vbn" not in nodes:
            FAIL.append("%s: no operating point" % name)
        return nodes
    return cached_op(("bias", HDR, round(vc, 5)), make)

def ring_op(b, vc=None):
    """.op of bias + ring + loads in band b at VCTRL = vc (VREF if None): {node: V} of every node
    but the sources', and the ring's supply current under "i" (empty when it failed; the runs
    then go on from the bias's nodes alone)."""
    vc = VREF if vc is None else vc
    def make(k):
        name = "rop%d" % k
        d = head("ring bench: %s, band %d at VCTRL %.5f" % (name, b, vc))
        ns = bias_nodeset(vc) if vc == VREF else ring_nodeset(b, ("bias", vc))
        d += ring_body(b, ("bias", vc), "", ns)
        d += ".option rshunt=1e9\n.control\nop\nprint all\n.endc\n.end\n"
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
def ring_body(b, drive, extra, ns):
    """Ring + loads in band b; drive: ("bias", VCTRL) for ring + bias at a DC VCTRL, or ("hold",
    VBP, VBN) for the ring alone on two sources; ns: the nodeset line."""
    d = "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\n" + bandsrc(b)
    if drive[0] == "bias":
        d += "Ven en 0 {vdd}\nVc vc 0 %.5f\nXb vc en vbp vbn vdd 0 bias\n" % drive[1]
    else:
        d += "Vbp vbp 0 %.6f\nVbn vbn 0 %.6f\n" % drive[1:]
    return d + ns + extra + "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD

def ring_run(name, b, drive, fest, extra="", nwin=NWIN, tmax=None):
    """Ring + loads in band b (drive as in ring_body), nwin estimated periods at fest (Hz), at
    most tmax seconds. Returns (f_GHz, ring supply current A, rough f_Hz or 0, steps a measured
    period), f = 0 when fewer than NSKIP + NMEAS + 1 crossings came or the swing stayed below
    20 mV (steps -1: it dies away); None when the run was lost (recorded)."""
    per = 1.0 / fest
    tst = min(T_KICK + nwin * per, tmax or 1)
    st = min(STEP_MAX[0], per / (SPP * SPP_MARGIN))
    d = head("ring bench: %s band %d %s" % (name, b, " ".join("%.5f" % x for x in drive[1:])))
    d += ring_body(b, drive, extra, ring_nodeset(b, drive))
    d += "* start-up kick\nIk op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    a, st = tran(name, d, st, tst, "v(op) v(on) i(vddr)")
    if a is None:
        return None
    t, x, iv = a[:, 0], a[:, 1] - a[:, 3], -a[:, 5]
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    late = x[t > t[-1] / 2]
    if len(tc) < 3 or late.max() - late.min() < 0.02:
        # dying: the swing of the last quarter below that of the third
        q3, q4 = x[(t > t[-1] / 2) & (t <= 0.75 * t[-1])], x[t > 0.75 * t[-1]]
        return 0.0, 0.0, 0.0, -1.0 if np.ptp(q4) < np.ptp(q3) else 0.0
    if len(tc) < NSKIP + NMEAS + 1:
        return 0.0, 0.0, (len(tc) - 2) / (tc[-1] - tc[1]), 0.0
    tc = tc[-(NMEAS + 1):]
    f = NMEAS / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    ia = np.trapezoid(iv[m], t[m]) / (t[m][-1] - t[m][0])
    return f / 1e9, ia, f, 1.0 / (f * st)

def ring_point(name, b, drive, fest, extra="", must_run=True, nwin=NWIN):
    """ring_run; once more, sized from the first result, when its window held too few periods or
    its step came out coarser than SPP a period. Where the ring may stop (not must_run) the
    windows are WIN_FIRST and WIN_MAX at most, and a swing that dies away in the first reads
    as stopped. Returns (f_GHz, I_A), f = 0 for a ring that does not run; None when the run was
    lost or, where must_run, the ring does not run (recorded)."""
    r = ring_run(name, b, drive, fest, extra, nwin, None if must_run else WIN_FIRST)
    if r is not None and not (r[0] > 0 and r[3] >= SPP) and (must_run or r[3] >= 0):
        # rough f: start-up periods run short, so the window is sized 10 % longer
        fest = 0.9 * r[2] if r[2] > 0 else fest / 3
        r = ring_run(name, b, drive, fest, extra, NWIN, None if must_run else WIN_MAX)
    if r is None:
        return None
    if r[0] == 0 and must_run:
        FAIL.append("%s: the ring does not run (or too few periods)" % name)
        return None
    return r[0], r[1]

# ---- 3. gm_b at V_PRE ----------------------------------------------------------------------------
def gmb(vp):
    d = head("ring bench: gm_b of bias VBP output at V_PRE (.ac, 1 A into VBP)")
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % vp + bandsrc(7)
    d += ring_nodeset(7, ("bias", vp))
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Iac 0 vbp dc 0 ac 1\n.option rshunt=1e9 itl1=500\n.control\nac lin 1 1k 1k\nlet zr = mag(v(vbp))\nprint zr\n.endc\n.end\n"
    log = ngspice("gmb", d)
    z = get(log, "zr")
    if z is None:
        FAIL.append("gmb: no result")
        return None
    return 1.0 / z

# ---- 4. VBP clamp: 1 mA into VBP -------------------------------------------------------------
def clamp():
    d = head("ring bench: VBP with 1 mA pushed into it (bias at VCTRL = VDD - 0.22)")
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\nVc vc 0 %.5f\n" % VHI + bandsrc(0)
    d += ring_nodeset(0, ("bias", VHI))
    d += "Xb vc en vbp vbn vdd 0 bias\nXr vbp vbn b0 b1 b2 op on vdd 0 ring\n" + LOAD
    d += "Ipush 0 vbp dc 1m\n.option rshunt=1e9 itl1=500\n.control\nop\nprint v(vbp)\n.endc\n.end\n"
    log = ngspice("clamp", d)
    v = get(log, "v(vbp)")
    if v is None:
        FAIL.append("clamp: no result")
    return v

# ---- 5. VBP kick: the worst first DN pulse with fast lock, and the ring cycle by cycle ----------
KICK_I = 1e-3         # into VBP (resistor pump + I_LOCK2 are ~0.1 mA today; designed for 1 mA)
KICK_T = 4e-9         # the longest first DN pulse
def kick(name, vc0, fest):
    """Band 0, bias + ring + lf (C1 on VCTRL, C2 on VBP, PRESET = 0), VCTRL starting at vc0 and
    left free on C1 (the clamps act on it). KICK_I pushed into VBP for KICK_T. Returns the lowest
    instantaneous frequency (GHz) over the cycles from the pulse start to the end (a final gap
    without a crossing counts as a cycle), and the highest VBP; None when the run was lost."""
    per = 1.0 / fest
    t0 = max(3e-9, 0.6e-9 + 2.5 * per)     # two whole periods before the pulse
    tend = t0 + KICK_T + max(4e-9, 4 * per)
    d = head("ring bench: %s, %g mA into VBP for %g ns, band 0, VCTRL from %.4f V" %
             (name, KICK_I * 1e3, KICK_T * 1e9, vc0))
    d += "Vdd vdd 0 {vdd}\nVddr vddr 0 {vdd}\nVen en 0 {vdd}\nVpr pr 0 0\n" + bandsrc(0)
    d += "Xb vc en vbp vbn vdd 0 bias\nXlf vc vbp pr vdd 0 lf\n" + ring_nodeset(0, ("bias", vc0))
    d += ".ic v(vc)=%.5f\n" % vc0
    d += "Xr vbp vbn b0 b1 b2 op on vddr 0 ring\n" + LOAD
    d += "Ik op 0 pulse(0 200u 10p 5p 5p 30p 1)\n"
    d += "Ipush 0 vbp pulse(0 %g %g 20p 20p %g 1)\n" % (KICK_I, t0, KICK_T)
    a, _ = tran(name, d, STEP_MAX[0], tend, "v(op) v(on) v(vbp) v(vc)")
    if a is None:
        return None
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

# ---- 6. VCTRL clamps: where ~100 uA from a pump holds VCTRL, and their current inside the range --
def vclamp(tag):
    """DC: bias alone, 100 uA pushed into / pulled out of VCTRL (the clamps carry it all), or
    VCTRL forced at one of the usable range's ends (the clamps' leakage there)."""
    src = {"hi": "Ic 0 vc dc 100u\n", "lo": "Ic vc 0 dc 100u\n",
           "at_vhi": "Vc vc 0 %.5f\n" % VHI, "at_vlo": "Vc vc 0 %.5f\n" % VLO}[tag]
    d = head("ring bench: VCTRL clamp, %s" % tag)
    d += "Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + src + "Xb vc en vbp vbn vdd 0 bias\n"
    d += nodeset(0.3) + ".nodeset v(vc)=0.3\n"
    d += ".option rshunt=1e9 itl1=500\n.control\nop\nprint v(vc)\n"
    d += ("let ic = i(vc)\nprint ic\n" if tag.startswith("at") else "") + ".endc\n.end\n"
    log = ngspice("vclamp_" + tag, d)
    v = get(log, "ic") if tag.startswith("at") else get(log, "v(vc)")
    if v is None:
        FAIL.append("vclamp_%s: no result" % tag)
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

# First guesses (tt, fitted): preset frequency of band b; f at VDD - 0.22 over f at V_PRE in band 7
# and its slope over bands (log-log); log slope of f over VCTRL near V_PRE (1/V).
def fpre_guess(b):
    return 6.0e9 * 1.13 ** (b - 7)
HI_RATIO7 = 0.13
HI_RATIO_EXP = 0.22
HI_I_EXP = 0.8        # band 7, slow end over V_PRE: f ratio = (DC ring current ratio) ** 0.7..0.85
KV_LOG = 4.5

def main():
    global VREF
    os.makedirs(WD, exist_ok=True)
    spiceinit()
    vp, ilf = vpre()
    vp = round(min(max(vp, VLO + 0.03), VHI - 0.03), 4)
    VREF = vp
    vm, vpp = round(vp - 0.02, 4), round(vp + 0.02, 4)
    f = lambda r, k: r[k][0] * 1e9 if r.get(k) and r[k][0] > 0 else None   # Hz or None

    def est_pre(r, b):
        f0, f7 = f(r, "pre0"), f(r, "pre7")
        if f0 and f7:
            return f0 * (f7 / f0) ** (b / 7.0)
        return fpre_guess(b)
    def slope(r, b):
        fm, fp = f(r, "pm%d" % b), f(r, "pp%d" % b)
        return math.log(fm / fp) / (vpp - vm) if fm and fp and fm > fp else KV_LOG
    def est_hi(r, b):
        fp = f(r, "pre%d" % b) or est_pre(r, b)
        h7, p7 = f(r, "hi7"), f(r, "pre7")
        if not (h7 and p7):
            return fp * (r["iop7"] ** HI_I_EXP if r.get("iop7") else HI_RATIO7)
        h0, p0 = f(r, "hi0"), f(r, "pre0")
        if h0 and p0 and b not in (0, 7):
            e = math.log((h7 / p7) / (h0 / p0)) / math.log(p7 / p0)
        else:
            e = HI_RATIO_EXP
        return fp * (h7 / p7) * (fp / p7) ** e
    def est_vch(r):
        """f in band 0 at the slow clamp: beyond VDD - 0.22 the curve falls about twice as
        steeply as its mean slope from V_PRE + 0.02."""
        h0, p0 = f(r, "hi0"), f(r, "pp0")
        s = math.log(p0 / h0) / (VHI - vpp) if h0 and p0 and p0 > h0 else 10.0
        v = r["vcl_hi"] if r["vcl_hi"] is not None else VHI
        return (h0 or 0.3e9) * math.exp(-2 * s * (v - VHI))

    def rp(key, b, drive, fest_fn, deps, extra="", must_run=True, nwin=NWIN):
        add(key, deps,
            lambda r: ring_point("r_" + key, b, drive(r), fest_fn(r), extra, must_run, nwin))
    bias = lambda v: (lambda r: ("bias", v))
    hold = lambda dv: (lambda r: ("hold", r["op"]["vbp"] + dv, r["op"]["vbn"]))

    jobs = []
    def add(key, deps, fn):
        jobs.append((key, deps, fn))
    # the slow chain first: band 7 and 0 presets, band 7's slow end, band 0's, the slow clamp
    def pre7(r):
        x = ring_point("r_pre7", 7, ("bias", vp), fpre_guess(7), nwin=NWIN_GUESS)
        if x:
            set_step(x[0] * 1e9)
        return x
    add("pre7", [], pre7)
    rp("pre0", 0, bias(vp), lambda r: fpre_guess(0), [], nwin=NWIN_GUESS)
    add("vcl_hi", [], lambda r: vclamp("hi"))
    add("iop7", [], lambda r: ring_op(7, VHI).get("i", 0) / ring_op(7).get("i", 1) or None)
    rp("hi7", 7, bias(VHI), lambda r: est_hi(r, 7), ["pre7", "iop7"], nwin=NWIN_GUESS)
    rp("hi0", 0, bias(VHI), lambda r: est_hi(r, 0), ["pre0", "hi7"])
    rp("pp0", 0, bias(vpp), lambda r: f(r, "pre0") * (1 - 0.02 * KV_LOG), ["pre0"])
    rp("vch", 0, lambda r: ("bias", r["vcl_hi"]), est_vch, ["hi0", "pp0", "vcl_hi"], must_run=False)
    add("kick_slow", ["vch"],
        lambda r: kick("kick_slow", r["vcl_hi"], max(r["vch"][0], 0.05) * 1e9))
    for b in range(1, 7):
        rp("pre%d" % b, b, bias(vp), lambda r, b=b: est_pre(r, b), ["pre0", "pre7"])
    add("op", [], lambda r: bias_op(vp))
    for b in range(8):
        if b != 0:
            rp("pp%d" % b, b, bias(vpp), lambda r, b=b: f(r, "pre%d" % b) * (1 - 0.02 * KV_LOG),
               ["pre%d" % b])
        rp("pm%d" % b, b, bias(vm), lambda r, b=b: f(r, "pre%d" % b) * (1 + 0.02 * KV_LOG),
           ["pre%d" % b])
    for b in range(1, 7):
        rp("hi%d" % b, b, bias(VHI), lambda r, b=b: est_hi(r, b), ["pre%d" % b, "hi7", "hi0"])
    for b in range(8):
        rp("lo%d" % b, b, bias(VLO),
           lambda r, b=b: f(r, "pre%d" % b) * math.exp(slope(r, b) * (vp - VLO)),
           ["pre%d" % b, "pm%d" % b, "pp%d" % b])
        for s, dv in (("m", -0.02), ("p", 0.02)):
            rp("kvbp%s%d" % (s, b), b, hold(dv),
               lambda r, b=b, dv=dv: f(r, "pre%d" % b) * (1 - dv * KV_LOG), ["pre%d" % b, "op"])
    add("gmb", [], lambda r: gmb(vp))
    add("clamp", [], lambda r: clamp())
    # 1.6 x band 0's slow end (tt)
    rp("clamp_b0", 0, bias(VHI), lambda r: 1.6 * f(r, "hi0"), ["hi0"], extra="Ipush 0 vbp dc 1m\n",
       must_run=False, nwin=NWIN_GUESS)
    add("kick_pre", ["pre0"], lambda r: kick("kick_pre", vp, max(0.3e9, f(r, "pre0") or 0.3e9)))
    add("vcl_lo", [], lambda r: vclamp("lo"))
    rp("vcl", 7, lambda r: ("bias", r["vcl_lo"]),
       lambda r: f(r, "lo7") * math.exp(0.5 * slope(r, 7) * (VLO - r["vcl_lo"])),
       ["lo7", "vcl_lo", "pm7", "pp7"], must_run=False)
    add("vcl_at_vhi", [], lambda r: vclamp("at_vhi"))
    add("vcl_at_vlo", [], lambda r: vclamp("at_vlo"))

    # jobs whose inputs were lost are dropped by their own failure (None in, exception out)
    def guard(fn):
        def g(r):
            try:
                return fn(r)
            except (TypeError, KeyError, ZeroDivisionError) as e:
                FAIL.append("a job was left out, an input lost (%s: %s)" % (type(e).__name__, e))
                return None
        return g
    res = schedule([(k, d, guard(fn)) for k, d, fn in jobs])
    report(res, vp, vm, vpp, ilf)

def report(res, vp, vm, vpp, ilf):
    def val(k, i=0):
        v = res.get(k)
        return v[i] if isinstance(v, tuple) else v
    pts = {"lo": VLO, "pm": vm, "pre": vp, "pp": vpp, "hi": VHI}
    with open(os.path.join(WD, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz\n")
        for b in range(8):
            for k in ("lo", "pm", "pre", "pp", "hi"):
                if val("%s%d" % (k, b)) is not None:
                    fh.write("%d,%.4f,%.5f\n" % (b, pts[k], val("%s%d" % (k, b))))
    lost = [k for k, v in res.items() if v is None or (isinstance(v, tuple) and None in v)]
    if lost:
        FAIL.append("results lost: %s" % " ".join(sorted(lost)))
        for m in FAIL:
            print("FAIL " + m, file=sys.stderr)
        sys.exit(1)
    fr = {}
    for b in range(8):
        fs = [val("%s%d" % (k, b)) for k in ("lo", "pm", "pre", "pp", "hi")]
        fm, fpre, fp = fs[1:4]
        kvbp = abs(val("kvbpp%d" % b) - val("kvbpm%d" % b)) / 0.04
        fr[b] = dict(fmin=min(fs), fmax=max(fs), fpre=fpre, kv=abs(fp - fm) / 0.04,
                     ipre=val("pre%d" % b, 1), kvbp=kvbp,
                     mono=all(fs[k + 1] < fs[k] for k in range(len(fs) - 1)))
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
    print("gmb_ms = %.4f" % (val("gmb") * 1e3))
    print("vbp_clamp_v = %.4f" % val("clamp"))
    print("f_clamp_b0_ghz = %.4f" % val("clamp_b0"))
    print("vctrl_clamp_hi_v = %.4f" % val("vcl_hi"))
    print("vctrl_clamp_lo_v = %.4f" % val("vcl_lo"))
    print("i_vclamp_at_vhi_na = %.3f" % (abs(val("vcl_at_vhi")) * 1e9))
    print("i_vclamp_at_vlo_na = %.3f" % (abs(val("vcl_at_vlo")) * 1e9))
    print("f_vclamp_hi_b0_ghz = %.4f" % val("vch"))
    print("f_vclamp_lo_b7_ghz = %.4f" % val("vcl"))
    k1, k2 = res["kick_pre"], res["kick_slow"]
    print("kick_fmin_ghz = %.4f" % min(k1[0], k2[0]))
    print("kick_fmin_pre_ghz = %.4f" % k1[0])
    print("kick_fmin_slow_ghz = %.4f" % k2[0])
    print("vbp_kick_max_v = %.4f" % max(k1[1], k2[1]))
    bp = min(range(8), key=lambda b: abs(fr[b]["fpre"] - 4.0))
    print("power_band = %d" % bp)
    print("power_ring_mw = %.4f" % (fr[bp]["ipre"] * VDD * 1e3))
    print_bench_time(T0)
    if FAIL:
        for m in FAIL:
            print("FAIL " + m, file=sys.stderr)
        sys.exit(1)

if __name__ == "__main__":
    main()

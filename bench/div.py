#!/usr/bin/env python3
"""Divider bench (command bench, one run a corner): review finding F3 and the `divider` row.

Step 1 measures the ring's reachable extremes at this corner, in this run, as the loop can reach
them: VCTRL is the lf cell's node (C1, and C2 on VBP, PRESET = 0), driven as a pump drives it by
100 uA pulled out of it (highest: band 7, B2..B0 = 1,1,1) or pushed into it (lowest: band 0) from
VDD/2, long enough to settle on the bias cell's VCTRL clamp; the frequency is measured after
settling. The ring is loaded by two obuf instances as in pll.sp. Each run also gives VBP, the low
level of the ring's outputs, and VCTRL at that extreme.
Step 2 drives the divider the way the loop does: a differential sine of the ring's swing at the
extreme (each side VBP..VDD) into obuf, obuf into div, for every N in 8..16 at fhi*1.1 and
flo/1.1. An error is a case in which any of the last six FB periods (between FB rising edges)
is not N input periods; each run starts from the all-zero power-up state (uic) and leaves about
two FB periods for settling.
Step 3 (power): 4 GHz, N = 16, the drive swing taken between the two extremes' VBP linearly in
frequency; obuf #2 drives the divider, obuf #1 drives 20 fF (CKOUT), each on its own supply.

Figures: errors, f_ring_hi_ghz, f_ring_lo_ghz, f_test_hi_ghz, f_test_lo_ghz, power_div_mw,
power_obuf_mw (obuf #1 into 20 fF), power_obuf2_mw, duty_ckout_pct.
Exits non-zero when a simulation fails (exit code, missing data or an error in its log).

Environment: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD (signoff sets them).
DIV_FEXT="flo_ghz,fhi_ghz[,vbp_lo,vbp_hi]" is a design aid only, for running this bench before
the ring and bias cells exist: when it is set, step 1 is skipped and these assumed extremes are
used (VBP defaults 0.48 V at flo and 0.15 V at fhi). It must never be set in sign-off runs.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_time import print_bench_time  # noqa: E402

T0 = time.time()

WORK = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NETLIST = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
JOBS = 2            # ngspice processes at once
NMEAS = 6           # the last FB periods of a run, checked after settling from power-up
STEPS = 50          # time steps a clock period (known facts: 50 a cycle for frequency)


def read_vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    m = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", open(HEADER).read())
    return float(m.group(1))


VDD = read_vdd()
FAILED = []


def spiceinit():
    path = os.path.join(WORK, ".spiceinit")
    if not os.path.exists(path):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        with open(path, "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                    f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def run_deck(tag, body, maxstep):
    """Write and run one deck; return the wrdata table or None (and record the failure).
    BSIM-CMG now and then stops with 'timestep too small' on a fast edge: such a deck is run
    once more with a quarter of the step, and fails only if that fails too."""
    for step in (maxstep, maxstep / 4):
        d = run_once(tag, body.replace("MAXSTEP", f"{step:.4g}"), last=step < maxstep)
        if d is not None:
            return d
    return None


def run_once(tag, body, last):
    sp = os.path.join(WORK, tag + ".sp")
    dat = os.path.join(WORK, tag + ".dat")
    log = os.path.join(WORK, tag + ".log")
    if os.path.exists(dat):
        os.remove(dat)
    with open(sp, "w") as f:
        f.write(f"* div bench: {tag}\n.include {HEADER}\n.include {NETLIST}\n"
                ".option method=trap\n" + body.replace("DATFILE", dat) + "\n.end\n")
    r = subprocess.run(["ngspice", "-b", "-o", log, sp], cwd=WORK,
                       capture_output=True, text=True)
    text = open(log).read() if os.path.exists(log) else ""
    bad = re.search(r"too small|aborted|^Error|error:|singular", text, re.I | re.M)
    if r.returncode != 0 or bad or not os.path.exists(dat):
        if not last and bad and "too small" in bad.group(0).lower():
            return None
        FAILED.append(f"{tag}: rc={r.returncode} "
                      f"{bad.group(0) if bad else 'no data'} (see {log})")
        return None
    return np.loadtxt(dat)


def crossings(t, v, th, rising=True):
    if rising:
        i = np.where((v[:-1] < th) & (v[1:] >= th))[0]
    else:
        i = np.where((v[:-1] >= th) & (v[1:] < th))[0]
    return t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


# ---- step 1: the ring's reachable extremes -------------------------------------------------
I_PUMP = 100e-6      # step 1: the pump current that drives VCTRL onto its clamp
T_SETTLE = 6e-9      # VDD/2 to a clamp: <= 0.3 V x 1.44 pF / 100 uA = 4.3 ns, plus bias start-up


def ring_extreme(tag, sink, band, tmeas, maxstep):
    """Ring at one reachable extreme: VCTRL (lf's C1) driven by I_PUMP, out of it when sink;
    the frequency is measured over tmeas after T_SETTLE."""
    b = [(band >> k) & 1 for k in range(3)]
    tstop = T_SETTLE + tmeas
    src = f"Ipump vctrl 0 {I_PUMP}" if sink else f"Ipump 0 vctrl {I_PUMP}"
    body = f"""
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
* ring loaded as in pll.sp: two obuf instances, #1 into 20 fF
Xob1 op on ckout vdd 0 obuf
Xob2 op on ckdiv vdd 0 obuf
Cop op 0 {{cwire}}
Con on 0 {{cwire}}
Cck ckout 0 20f
Ccd ckdiv 0 2f
* start from zero with the outputs apart, so the ring can't rest at its symmetric point;
* VCTRL from VDD/2
.ic v(op)={VDD} v(on)=0 v(vctrl)={VDD / 2}
.tran 1p {tstop} 0 MAXSTEP uic
.control
run
wrdata DATFILE v(op)-v(on) v(vbp) v(op) v(on) v(vctrl)
.endc
"""
    d = run_deck(tag, body, maxstep)
    if d is None:
        return None
    t, vd, vbp = d[:, 0], d[:, 1], d[:, 3]
    m = t > T_SETTLE
    tc = crossings(t[m], vd[m], 0.0)
    if len(tc) < 4:
        FAILED.append(f"{tag}: ring does not oscillate ({I_PUMP * 1e6:.0f} uA "
                      f"{'out of' if sink else 'into'} VCTRL, band {band})")
        return None
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    lo = min(d[m, 5].min(), d[m, 7].min())
    return f, float(np.mean(vbp[m])), float(lo), float(np.mean(d[m, 9]))


def extremes():
    if os.environ.get("DIV_FEXT"):
        v = [float(x) for x in os.environ["DIV_FEXT"].split(",")]
        flo, fhi = v[0] * 1e9, v[1] * 1e9
        vbp_lo, vbp_hi = (v[2], v[3]) if len(v) >= 4 else (0.48, 0.15)
        print("# DIV_FEXT set: assumed extremes, design aid only (not a sign-off figure)")
        return flo, fhi, vbp_lo, vbp_hi
    net = open(NETLIST).read().lower()
    missing = [c for c in ("ring", "bias", "obuf", "div")
               if not re.search(rf"^\s*\.subckt\s+{c}\s", net, re.M)]
    if missing:
        print(f"div bench: cell(s) {', '.join(missing)} not in the netlist: the ring's extremes "
              "can't be measured, so the divider can't be rated (F3)", file=sys.stderr)
        sys.exit(2)
    # measuring windows: >= 8 periods above 5 GHz at 1 ps (>= 50 steps a period up to 20 GHz),
    # and >= 6 periods above 0.13 GHz at 2 ps (the clamp points of the three corners lie inside)
    with ThreadPoolExecutor(JOBS) as ex:
        hi, lo = ex.map(lambda a: ring_extreme(*a),
                        [("ring_hi", True, 7, 1.6e-9, 1e-12), ("ring_lo", False, 0, 46e-9, 2e-12)])
    if hi is None or lo is None:
        for x in FAILED:
            print(x, file=sys.stderr)
        sys.exit(1)
    print(f"# ring extremes: hi {hi[0] / 1e9:.3f} GHz VCTRL {hi[3]:.3f} V VBP {hi[1]:.3f} V (output "
          f"low {hi[2]:.3f}), lo {lo[0] / 1e9:.3f} GHz VCTRL {lo[3]:.3f} V VBP {lo[1]:.3f} V (output "
          f"low {lo[2]:.3f})")
    print(f"vctrl_hi_v = {hi[3]:.4f}")
    print(f"vctrl_lo_v = {lo[3]:.4f}")
    return lo[0], hi[0], lo[1], hi[1]


# ---- step 2: every N through obuf at both test frequencies ----------------------------------
def drive(f, vbp):
    cm, a = (VDD + vbp) / 2, (VDD - vbp) / 2
    return (f"Vp inp 0 sin({cm} {a} {f} 0 0 0)\n"
            f"Vn inn 0 sin({cm} {a} {f} 0 0 180)\n")


def nbits(n):
    return "\n".join(f"Vn{k} n{k} 0 {VDD * ((n >> k) & 1)}" for k in range(5))


def div_case(args):
    n, f, vbp, tag = args
    period = 1 / f
    tstop = (NMEAS + 2.5) * n * period + 10 * period
    body = f"""
Vdd vdd 0 {VDD}
{drive(f, vbp)}{nbits(n)}
Xob inp inn ckdiv vdd 0 obuf
Xdiv ckdiv n0 n1 n2 n3 n4 fb vdd 0 div
Cckd ckdiv 0 {{cwire}}
Cfb fb 0 2f
.tran {period / 100} {tstop} 0 MAXSTEP uic
.control
run
wrdata DATFILE v(fb)
.endc
"""
    d = run_deck(tag, body, period / STEPS)
    if d is None:
        return n, f, False, "simulation failed"
    tu = crossings(d[:, 0], d[:, 1], VDD / 2)
    per = np.diff(tu) / period
    # about two FB periods are left for settling; the last NMEAS periods must each be N
    ok = len(per) >= NMEAS + 1 and bool(np.all(np.abs(per[-NMEAS:] - n) < 0.25))
    return n, f, ok, " ".join(f"{p:.2f}" for p in per)


# ---- step 3: power at 4 GHz, N = 16 ----------------------------------------------------------
def power(vbp):
    f, n = 4e9, 16
    period = 1 / f
    tstop = 5.5 * n * period
    body = f"""
Vddd vddd 0 {VDD}
Vdo1 vdo1 0 {VDD}
Vdo2 vdo2 0 {VDD}
Vdd vdd 0 {VDD}
{drive(f, vbp)}{nbits(n)}
Xob1 inp inn ckout vdo1 0 obuf
Xob2 inp inn ckdiv vdo2 0 obuf
Xdiv ckdiv n0 n1 n2 n3 n4 fb vddd 0 div
Cck ckout 0 20f
Cckd ckdiv 0 {{cwire}}
Cfb fb 0 2f
.tran {period / 100} {tstop} 0 MAXSTEP uic
.control
run
wrdata DATFILE v(fb) i(vddd) i(vdo1) i(vdo2) v(ckout)
.endc
"""
    d = run_deck("power_4g_n16", body, period / STEPS)
    if d is None:
        return None
    t = d[:, 0]
    tu = crossings(t, d[:, 1], VDD / 2)
    if len(tu) < 4:
        FAILED.append("power_4g_n16: FB does not toggle")
        return None
    a, b = tu[-3], tu[-1]                # the last two whole FB periods
    m = (t >= a) & (t <= b)

    def pw(col):
        return -np.trapezoid(d[m, col], t[m]) / (b - a) * VDD * 1e3

    r = crossings(t[m], d[m, 9], VDD / 2, True)
    fl = crossings(t[m], d[m, 9], VDD / 2, False)
    highs = [fl[fl > x][0] - x for x in r[:-1] if np.any(fl > x)]
    duty = 100 * np.mean(highs) / np.mean(np.diff(r))
    return pw(3), pw(5), pw(7), duty


def main():
    os.makedirs(WORK, exist_ok=True)
    spiceinit()
    flo, fhi, vbp_lo, vbp_hi = extremes()
    f_hi, f_lo = fhi * 1.1, flo / 1.1
    cases = [(n, f, v, f"div_n{n}_{w}") for (f, v, w) in ((f_hi, vbp_hi, "hi"), (f_lo, vbp_lo, "lo"))
             for n in range(8, 17)]
    vbp4 = vbp_lo + (vbp_hi - vbp_lo) * (4e9 - flo) / (fhi - flo)
    vbp4 = min(max(vbp4, min(vbp_lo, vbp_hi)), max(vbp_lo, vbp_hi))
    with ThreadPoolExecutor(JOBS) as ex:
        res = list(ex.map(div_case, cases))
        pwr = power(vbp4)
    errors = 0
    for n, f, ok, per in res:
        errors += 0 if ok else 1
        print(f"# N {n:2d} at {f / 1e9:.3f} GHz: {'ok  ' if ok else 'FAIL'} periods {per}")
    print(f"errors = {errors}")
    print(f"f_ring_hi_ghz = {fhi / 1e9:.4f}")
    print(f"f_ring_lo_ghz = {flo / 1e9:.4f}")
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

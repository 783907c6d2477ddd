#!/usr/bin/env python3
"""Drift bench: a band chosen at -40 C and 0.735 V, or at 125 C and 0.665 V, must keep its target inside the band's usable VCTRL range at the other."""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring as R  # noqa: E402  (reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)
from bench_time import print_bench_time  # noqa: E402

T0 = time.time()

VNOM = 0.7                       # the specification's supply, +-5 %
EXTREMES = {"cold": (-40.0, VNOM * 1.05), "hot": (125.0, VNOM * 0.95)}
FREF = 250e6
NS = range(8, 17)
STEP = {}                        # longest transient step at each extreme (ring.set_step)
VHI = {}                         # usable VCTRL range's slow end at each extreme: its slow clamp's level
VLO = {}                         # and its fast end: 0.15 V or the fast clamp's level, the higher


def header(tag):
    """The corner's header with the extreme's temperature and supply appended (a later .temp and
    .param vdd= take effect; override_check shows it on one device)."""
    temp, vdd = EXTREMES[tag]
    path = os.path.abspath(os.path.join(R.WD, "header_%s.spice" % tag))
    with open(path, "w") as fh:
        fh.write(open(R.HDR0).read())
        fh.write("\n* drift bench: extreme %s (overrides the corner's .temp and vdd)\n"
                 ".temp %g\n.param vdd=%.5f\n" % (tag, temp, vdd))
    return path


def use(tag):
    """Point ring.py's helpers at one extreme (between batches, never inside one)."""
    R.HDR = header(tag)
    R.VREF = None
    R.VDD = EXTREMES[tag][1]
    R.VHI = VHI.get(tag)
    R.VLO = VLO.get(tag, R.VLO_SPEC)
    if tag in STEP:
        R.STEP_MAX[0] = STEP[tag]


def override_check():
    """One nmos_lvt at fixed bias under both extremes: the currents must differ."""
    cur = {}
    for tag in EXTREMES:
        use(tag)
        d = R.head("drift bench: override check %s" % tag)
        d += "Vg g 0 0.35\nVd d 0 {vdd}\nN1 d g 0 0 nmos_lvt nfin=1 l=21n\n"
        d += ".control\nop\nlet id = -i(vd)\nprint id\nprint v(d)\n.endc\n.end\n"
        log = R.ngspice("override_%s" % tag, d)
        cur[tag] = (R.get(log, "id"), R.get(log, "v(d)"))
    ok = (None not in [c for v in cur.values() for c in v]
          and abs(cur["cold"][0] / cur["hot"][0] - 1) > 0.05
          and abs(cur["cold"][1] - EXTREMES["cold"][1]) < 1e-4
          and abs(cur["hot"][1] - EXTREMES["hot"][1]) < 1e-4)
    for tag in EXTREMES:
        print("# override %s: %g C, vdd %.4f V seen %s V, I(nmos_lvt, Vgs 0.35 V) = %s A"
              % (tag, EXTREMES[tag][0], EXTREMES[tag][1], cur[tag][1], cur[tag][0]))
    if not ok:
        R.FAIL.append("override check: .temp / .param vdd after the header had no effect")


def presets(tag):
    """V_PRE and the ring's frequency at it in every band (Hz, by band), at one extreme; None where lost."""
    use(tag)
    vh, vl = R.vclamp("hi", tag + "_"), R.vclamp("lo", tag + "_")
    if vh is None or vl is None:
        return None, None
    VHI[tag] = round(vh, 5)
    VLO[tag] = R.VLO = round(max(R.VLO_SPEC, vl), 5)
    vp, _ = R.vpre()
    R.VREF = vp
    R.STEP_MAX[0] = R.STEP_REF
    f = [None] * 8
    for h in R.HALVES:
        # band 7 first: its preset frequency sets the longest step at this extreme
        x = R.stepped("%s_pre_%d" % (tag, h[0]), ("bias", vp), [(b, 0) for b in h],
                      [R.fpre_guess(h[0])] + [R.fpre_guess(b) for b in h])
        if not x:
            return vp, None
        for b, r in zip(h, x):
            f[b] = r[0]
        if h[0] == 7:
            R.set_step(f[7])
    STEP[tag] = R.STEP_MAX[0]
    return vp, f


def ends(tag, bands, pre):
    """The usable range's ends (Hz at VCTRL = 0.15 V and the slow clamp's level) of the given bands, fast
    band first, with estimates from their preset frequencies there (pre: V_PRE and Hz by band)."""
    use(tag)
    vp, fpre = pre
    R.VREF = vp
    bands = sorted(bands, reverse=True)
    i_hi, i_pre = R.ring_op(bands[0], R.VHI).get("i"), R.ring_op(bands[0]).get("i")
    ratio = (i_hi / i_pre) ** R.HI_I_EXP if i_hi and i_pre else R.HI_RATIO
    est = {"fast": lambda b: fpre[b] * math.exp(R.KV_LOG * (vp - R.VLO)), "slow": lambda b: fpre[b] * ratio}
    vc = {"fast": R.VLO, "slow": R.VHI}

    def job(nm):
        x = R.stepped("%s_%s" % (tag, nm), ("bias", vc[nm]), [(b, 0) for b in bands],
                      [est[nm](bands[0])] + [est[nm](b) for b in bands])
        return dict(zip(bands, [r[0] for r in x])) if x else None
    with ThreadPoolExecutor(R.NPAR) as ex:
        fast, slow = ex.map(job, ("fast", "slow"))
    if fast is None or slow is None:
        return None
    return {b: {"fast": fast[b], "slow": slow[b]} for b in bands}


def lost():
    """Stop (exit 1) when a run was lost: its figure would read as a number it never had."""
    for f in R.FAIL:
        print("FAIL " + f, file=sys.stderr)
    sys.exit(1)


def main():
    os.makedirs(R.WD, exist_ok=True)
    R.spiceinit()
    R.HDR0 = R.HDR
    override_check()
    pre = {tag: presets(tag) for tag in EXTREMES}
    if R.FAIL or any(pre[tag][1] is None for tag in EXTREMES):
        lost()
    for tag in EXTREMES:
        vp, f = pre[tag]
        print("# %s: V_PRE %.4f V, preset GHz by band %s" % (tag, vp, " ".join("%.3f" % (x / 1e9) for x in f)))
        print("vpre_%s_v = %.4f" % (tag, vp))
        print("vctrl_clamp_hi_%s_v = %.4f" % (tag, VHI[tag]))
        print("vctrl_lo_%s_v = %.4f" % (tag, VLO[tag]))
    # band search: the band whose preset frequency is nearest the target
    pick = {tag: {n: min(range(8), key=lambda b: abs(pre[tag][1][b] - n * FREF)) for n in NS}
            for tag in EXTREMES}
    margins, fails = {}, set()
    for sel, hold in (("cold", "hot"), ("hot", "cold")):
        e = ends(hold, set(pick[sel].values()), pre[hold])
        if e is None or R.FAIL:
            lost()
        worst = None
        for n in NS:
            b, ft = pick[sel][n], n * FREF
            fh, fl = e[b]["fast"], e[b]["slow"]
            m = 100 * min(fh / ft - 1, 1 - fl / ft)
            if m < 0:
                fails.add(n)
            worst = m if worst is None else min(worst, m)
            print("# %s -> %s: N %2d target %.3f GHz band %d, range there %.3f .. %.3f GHz, "
                  "margin %.1f %%" % (sel, hold, n, ft / 1e9, b, fl / 1e9, fh / 1e9, m))
        margins[(sel, hold)] = worst
        print("drift_margin_%s_to_%s_pct = %.2f" % (sel, hold, worst))
    print("drift_margin_pct = %.2f" % min(margins.values()))
    print("drift_fail_n = %d" % len(fails))
    print("# ngspice seconds by run: " + " ".join("%s %.0f" % kv for kv in sorted(R.RUN_S.items(), key=lambda kv: -kv[1])))
    print_bench_time(T0)
    if R.FAIL:
        lost()


if __name__ == "__main__":
    main()

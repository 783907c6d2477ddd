#!/usr/bin/env python3
"""Drift bench (command bench, one run a corner): a band chosen at one temperature and supply
must keep its target inside the band's usable VCTRL range at the other (second review).

For the corner's process (its models and passives, from SIGNOFF_HEADER) two extremes are set by
overriding the header after it is included (a later `.temp` and `.param vdd=` take effect; the
bench checks it on one device): cold = -40 C at 1.05 x 0.7 V, hot = 125 C at 0.95 x 0.7 V (the
specification's supply and temperature range). At each extreme the bench measures V_PRE (lf,
PRESET = 1) and the ring's frequency at V_PRE in every band, and picks for every target
N x 250 MHz (N = 8..16) the band whose preset frequency is nearest, as band search does. It then
holds that band at the other extreme and measures the band's usable range there (VCTRL 0.15 V and
VDD - 0.22 V at that supply). The margin of a target is how far it sits inside that range:
min(f(0.15 V)/f_t - 1, 1 - f(VDD - 0.22 V)/f_t), negative when the target is out of reach.

Figures: drift_margin_pct (least margin over N and both directions), drift_fail_n (number of N
out of reach in either direction), and per direction drift_margin_cold_to_hot_pct,
drift_margin_hot_to_cold_pct. Uses the ring bench's helpers (bench/ring.py). Exits non-zero when
a simulation fails or the temperature override has no effect.
Env: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (ring, bias, lf, obuf), SIGNOFF_PROCESS.
"""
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


def header(tag):
    """The corner's header with the extreme's temperature and supply appended."""
    temp, vdd = EXTREMES[tag]
    path = os.path.join(R.WD, "header_%s.spice" % tag)
    with open(path, "w") as fh:
        fh.write(open(R.HDR0).read())
        fh.write("\n* drift bench: extreme %s (overrides the corner's .temp and vdd)\n"
                 ".temp %g\n.param vdd=%.5f\n" % (tag, temp, vdd))
    return path


def use(tag):
    """Point ring.py's helpers at one extreme (called between batches, never inside one)."""
    R.HDR = header(tag)
    R.VREF = None
    R.VDD = EXTREMES[tag][1]
    R.VHI = R.VDD - R.VHI_MARGIN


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
    """V_PRE and the ring's frequency at it in every band, at one extreme (None where lost)."""
    use(tag)
    vp, _ = R.vpre()
    R.VREF = vp
    def job(b):
        r = R.ring_point("%s_pre_b%d" % (tag, b), b, ("bias", vp), R.fpre_guess(b), nwin=R.NWIN_GUESS)
        return r[0] if r else None
    # band 7 first: its preset frequency sets the longest step at this extreme
    R.STEP_MAX[0] = R.STEP_REF
    f7 = job(7)
    if f7:
        R.set_step(f7 * 1e9)
    STEP[tag] = R.STEP_MAX[0]
    with ThreadPoolExecutor(R.NPAR) as ex:
        f = list(ex.map(job, range(7))) + [f7]
    return vp, f


def ends(tag, bands, pre):
    """The usable range's ends (GHz at VCTRL = 0.15 V and VDD - 0.22 V) of the given bands, with
    first guesses from their preset frequencies there (pre: V_PRE and GHz by band)."""
    use(tag)
    vp, fpre = pre
    R.VREF = vp
    R.STEP_MAX[0] = STEP[tag]
    jobs = [(b, v, nm) for b in sorted(bands)
            for v, nm in ((R.VLO, "fast"), (R.VHI, "slow"))]
    def job(a):
        b, v, nm = a
        if nm == "fast":
            fest = fpre[b] * 1e9 * math.exp(R.KV_LOG * (vp - R.VLO))
        else:
            # from the ring's DC current there over that at V_PRE (ring.py, band 7's first guess)
            i_hi, i_pre = R.ring_op(b, v).get("i"), R.ring_op(b).get("i")
            ratio = (i_hi / i_pre) ** R.HI_I_EXP if i_hi and i_pre else R.HI_RATIO7
            fest = fpre[b] * 1e9 * ratio
        r = R.ring_point("%s_%s_b%d" % (tag, nm, b), b, ("bias", v), fest, nwin=R.NWIN_GUESS)
        return r[0] if r else None
    with ThreadPoolExecutor(R.NPAR) as ex:
        f = list(ex.map(job, jobs))
    out = {}
    for (b, v, nm), x in zip(jobs, f):
        out.setdefault(b, {})[nm] = x
    return out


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
    if any(x is None for tag in EXTREMES for x in pre[tag][1]):
        lost()
    for tag in EXTREMES:
        vp, f = pre[tag]
        print("# %s: V_PRE %.4f V, preset GHz by band %s" % (tag, vp, " ".join("%.3f" % x for x in f)))
        print("vpre_%s_v = %.4f" % (tag, vp))
    pick = {tag: {n: min(range(8), key=lambda b: abs(pre[tag][1][b] * 1e9 - n * FREF)) for n in NS}
            for tag in EXTREMES}
    margins, fails = {}, set()
    for sel, hold in (("cold", "hot"), ("hot", "cold")):
        e = ends(hold, set(pick[sel].values()), pre[hold])
        if any(x is None for d in e.values() for x in d.values()):
            lost()
        worst = None
        for n in NS:
            b, ft = pick[sel][n], n * FREF / 1e9
            fh, fl = e[b]["fast"], e[b]["slow"]
            m = 100 * min(fh / ft - 1, 1 - fl / ft)
            if m < 0:
                fails.add(n)
            worst = m if worst is None else min(worst, m)
            print("# %s -> %s: N %2d target %.3f GHz band %d, range there %.3f .. %.3f GHz, "
                  "margin %.1f %%" % (sel, hold, n, ft, b, fl, fh, m))
        margins[(sel, hold)] = worst
        print("drift_margin_%s_to_%s_pct = %.2f" % (sel, hold, worst))
    print("drift_margin_pct = %.2f" % min(margins.values()))
    print("drift_fail_n = %d" % len(fails))
    print_bench_time(T0)
    if R.FAIL:
        lost()


if __name__ == "__main__":
    main()

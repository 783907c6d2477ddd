"""Deck pieces shared by the loop benches: the REF drive, the logic's RTL (d_cosim), and the
bench's timers after lock."""
import glob
import re
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOCK_COUNT = 32       # consecutive in-window cycles for lock (the logic's count)


def buffer(name, inp, out, nfin=4):
    """Two kit inverters from an ideal source (a real source impedance and real edges)."""
    return ("* %s: kit inverter pair\n"
            "N%sp1 %s_m %s VDD VDD pmos_lvt nfin=%d l=21n\n"
            "N%sn1 %s_m %s 0 0 nmos_lvt nfin=%d l=21n\n"
            "N%sp2 %s %s_m VDD VDD pmos_lvt nfin=%d l=21n\n"
            "N%sn2 %s %s_m 0 0 nmos_lvt nfin=%d l=21n\n"
            "C%s_m %s_m 0 {cwire}\n"
            % (name, name, name, inp, nfin // 2, name, name, inp, nfin // 2,
               name, out, name, nfin, name, out, name, nfin, name, name))


# ---- the logic's RTL in the deck (ngspice d_cosim running Icarus) --------------------------------
CTRL_IN = ["clk_ref", "fb", "inw", "outl"]
CTRL_OUT = [("N%d" % i) for i in (4, 3, 2, 1, 0)] + [("CPC%d" % i) for i in (5, 4, 3, 2, 1, 0)] + \
    [("B%d" % i) for i in (2, 1, 0)] + ["PRESET", "PFD_EN", "FL_EN", "BIAS_EN", "LOCK", "LOL"]
CTRL_TCQ = 50e-12       # the logic's clock to output (XSPICE's default would be 1 ns); d_cosim
                        # times it from an accepted step, so a deck's largest step must not divide it
CTRL_TIN = 1e-12        # input bridges
CTRL_EDGE = 20e-12      # output bridges' edges
LOGIC_LOAD = 0.5e-15    # a logic input's load on each output


class CtrlError(RuntimeError):
    """The harness did not compile, or the logic's outputs are not as loaded."""


def ctrl_compile(outdir, start, ndiv, band=0, cpc=0, hold=0.0, rtl_dir=None):
    """bench/ctrl_deck.sv and the RTL compiled (iverilog) into outdir/ctrl.vvp. start 0: power-on
    reset, then N and CTRL written; 1: band search's end with band kept and cpc its code, held to
    hold (s)."""
    rtl_dir = rtl_dir or os.path.join(ROOT, "rtl")
    files = sorted(glob.glob(os.path.join(rtl_dir, "*.sv")))
    if not files:
        raise CtrlError("no RTL in %s" % rtl_dir)
    vvp = os.path.join(outdir, "ctrl.vvp")
    argv = ["iverilog", "-g2012", "-s", "ctrl_deck", "-o", vvp, "-I", rtl_dir,
            "-P", "ctrl_deck.START=%d" % start, "-P", "ctrl_deck.NDIV=%d" % ndiv,
            "-P", "ctrl_deck.BAND=%d" % band, "-P", "ctrl_deck.CPC=%d" % cpc,
            "-P", "ctrl_deck.HOLD_PS=%d" % round(hold * 1e12),
            os.path.join(ROOT, "bench", "ctrl_deck.sv")] + files
    if os.path.exists(vvp):
        os.remove(vvp)
    try:
        r = subprocess.run(argv, capture_output=True, text=True)
    except FileNotFoundError:
        raise CtrlError("iverilog is not on PATH")
    with open(os.path.join(outdir, "ctrl_compile.log"), "w") as fh:
        fh.write(" ".join(argv) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise CtrlError("iverilog: %s" % (r.stderr.strip().splitlines() or ["exit %d" % r.returncode])[0])
    return vvp


def ctrl(vvp, ref="REF", fb="FB", inw="INW", outl="OUTL", tcq=CTRL_TCQ):
    """godwit_ctrl (ctrl_deck.sv) clocked by REF, with FB, INW and OUTL in (its own
    synchronisers); it drives N, CPC, B, PRESET, PFD_EN, FL_EN, BIAS_EN, LOCK and LOL tcq after
    its clock."""
    dig = ["lg_" + n.lower() for n in CTRL_OUT]
    lines = [
        "* ---- the logic: godwit_ctrl's RTL (bench/ctrl_deck.sv, Icarus through d_cosim) ----",
        "alg_in [%s %s %s %s] [%s] lg_adc" % (ref, fb, inw, outl, " ".join("lg_" + n for n in CTRL_IN)),
        "alg [%s] [%s] null lg_rtl" % (" ".join("lg_" + n for n in CTRL_IN), " ".join(dig)),
        "alg_out [%s] [%s] lg_dac" % (" ".join(dig), " ".join(CTRL_OUT)),
        "* a logic input's load on each output: an unloaded dac_bridge output stopped a run",
    ]
    lines += ["Clg_%s %s 0 %g" % (n.lower(), n, LOGIC_LOAD) for n in CTRL_OUT]
    lines += [
        ".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=%g fall_delay=%g)"
        % (CTRL_TIN, CTRL_TIN),
        ".model lg_rtl d_cosim(simulation=\"ivlng\" sim_args=[\"%s\"] delay=%g)" % (vvp, tcq),
        ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=%g t_fall=%g)"
        % (CTRL_EDGE, CTRL_EDGE),
    ]
    return "\n".join(lines) + "\n"


def timers(done_after=None, mark_after=None):
    """DONE and MARK rise done_after and mark_after after the logic's lock flag (behavioural:
    when the bench stops, when it steps REF), from the flag's digital node: through an adc_bridge
    on LOCK's dac output a settling run stopped at the flag ("timestep too small")."""
    lines = ["* ---- bench timers off the logic's lock flag (behavioural, XSPICE) ----",
             ".model tm_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)"]
    for name, after in (("done", done_after), ("mark", mark_after)):
        if after:
            lines += ["atm_%s lg_lock tm_%s tm_w%s" % (name, name, name),
                      "atm_%so [tm_%s] [%s] tm_dac" % (name, name, name.upper()),
                      "Ctm_%s %s 0 0.5f" % (name, name.upper()),
                      ".model tm_w%s d_buffer(rise_delay=%g fall_delay=%g)" % (name, after, after)]
    return "\n".join(lines) + "\n"


def ctrl_states(log):
    """The harness's lines in a run's log: [(t in s, {output: value})]."""
    out = []
    for m in re.finditer(r"^ctrl_deck (\d+) ps: (.*)$", log, re.M):
        vals = dict((k, int(v, 2) if k not in ("ndiv", "cpc", "band") else int(v))
                    for k, v in re.findall(r"(\w+) (\d+)", m.group(2)))
        out.append((int(m.group(1)) * 1e-12, vals))
    return out


def ctrl_check(log, ndiv, band):
    """The logic's outputs once the PFD is enabled: N and band as loaded, else CtrlError. Returns
    that state."""
    st = [v for _, v in ctrl_states(log) if v.get("pfd_en") == 1]
    if not st:
        raise CtrlError("the logic never enabled the PFD (no harness line with pfd_en 1 in the log)")
    for v in st:
        if v["ndiv"] != ndiv or v["band"] != band:
            raise CtrlError("the logic drove N %d, band %d with the PFD on (N %d, band %d loaded)"
                            % (v["ndiv"], v["band"], ndiv, band))
    return st[0]

#!/usr/bin/env python3
"""Loop bench: the whole Godwit-clock loop at transistor level, from a preset start.

Runs as the signoff command bench `loop` (once a corner and divide ratio) from the project's
root. It writes one ngspice deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER (models, corner,
.param vdd rscale cscale cwire ndiv), $SIGNOFF_NETLIST (the nine cells) and spice/pll.sp, runs
it, and prints its figures as `name = number`:

  phase_err_ps  largest |phase error| at the PFD (FB rising edge against REF rising edge) over
                the last 32 REF cycles of the run
  lock_us       time from the PFD's enable to the lock flag of the lock-detect stand-in (32
                consecutive in-window cycles); printed only where the flag rose
  power_mw      (N = 16) mean supply power of the whole loop over the last 32 REF cycles, CKOUT
                driving 20 fF
  spur_dbc      (N = 16) reference spur of CKOUT: the time-interval error of CKOUT's rising edges
                over the last 32 REF cycles, its Fourier component at f_REF taken as phase
                modulation: 20 log10(phi_1 / 2)

Sequence (the architecture, section Logic, with stand-ins for what the RTL will do):
  - band: a stand-in for band search, the band whose preset frequency on the tt tuning curve
    (bench/loop_table_tt.csv, written by bench/size_loop.py from a ring bench run) is nearest
    N * 250 MHz; CPC = round(K * h / N) from the same table;
  - power-up and preset: every node starts at 0 V but VCTRL and VBP (at the tt V_PRE) and the
    ring's outputs (unbalanced, so it starts); VDD ramps up in 1 ns; PRESET = 1 holds VCTRL at
    this corner's V_PRE for 6 REF cycles and is released 2 ns before the PFD's enable; PFD_EN
    rises 60 ps after a REF rising edge (as the REF-clocked logic would), so the first pulse may
    be the longest DN pulse;
  - fast lock on: FL_EN = 1 until 8 consecutive in-window cycles (KCUT default), then 0; a
    behavioural stand-in of lock_detect (XSPICE flip-flops, sampling INW 1 ns after each REF
    falling edge, where win latches it) makes FL_EN and the lock flag;
  - trap, at least 100 steps a cycle of the output and never more than 2.5 ps a step;
  - the run stops at the lock flag, so the last 32 REF cycles are those that set it, or at
    CYCLE_LIMIT REF cycles after the PFD's enable (a count, not seconds).
It also prints cpu_min_per_us, ngspice's CPU time per simulated microsecond.

Development only: `bench/loop.py --behav pfd,cp,...` runs outside signoff with the named cells
taken from bench/behav/ (behavioural stand-ins) and the others from spice/; it needs
SIGNOFF_HEADER set to a header file and SIGNOFF_DIR to a work folder.
"""
import csv
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_time import print_bench_time  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pfd", "cp", "lf", "bias", "ring", "obuf", "div", "win", "ilock"]
F_REF = 250e6
T_REF = 1.0 / F_REF
STEPS_PER_CYCLE = 100         # trap, 100 steps a cycle of the output (at least the 50 asked);
                              # larger steps needed more Newton iterations a step and stopped on
                              # 'timestep too small' (notes/loop-timestep.md)
MAX_STEP = 2.5e-12            # and never above 2.5 ps (notes/loop-timestep.md)
CYCLE_LIMIT = {8: 80, 16: 80}     # REF cycles simulated at most after the PFD's enable; at tt the
                                  # lock flag rose after 55 and 59 (sign-off run of 2026-12-21), and
                                  # at 77..87 CPU-min a simulated us a run that never locks ends
                                  # within about 30 CPU-min
KCUT = 8                      # in-window cycles before injection is cut (register default)
LOCK_COUNT = 32               # consecutive in-window cycles for lock
T_EN = 6 * T_REF + 60e-12     # PFD enable: 60 ps after the 7th REF rising edge (REF rises at 0)
T_REL = T_EN - 2e-9           # preset released half a cycle before


def fail(msg):
    print("loop bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def load_table():
    path = os.path.join(ROOT, "bench", "loop_table_tt.csv")
    if not os.path.exists(path):
        fail("missing %s (run bench/size_loop.py on a ring bench run at tt)" % path)
    rows, meta = [], {}
    with open(path) as fh:
        for line in fh:
            if line.startswith("#"):
                part = line[1:].strip()
                if "=" in part:
                    key, val = part.split("=", 1)
                    meta[key.strip()] = val.strip()
                continue
            if line.strip():
                rows.append(line)
    table = list(csv.DictReader(rows))
    if not table or "k_dac" not in meta:
        fail("bench/loop_table_tt.csv has no rows or no k_dac")
    return table, meta


def choose(ndiv, table, meta):
    """Stand-in for band search: nearest preset frequency on the tt tuning curve."""
    target = ndiv * F_REF / 1e9
    best = min(table, key=lambda r: abs(np.log(float(r["fpre_ghz"]) / target)))
    band = int(best["band"])
    h = float(best["h"])
    cpc = int(round(float(meta["k_dac"]) * h / ndiv))
    if not 1 <= cpc <= 63:
        fail("CPC %d out of the 6-bit range for N=%d, band %d" % (cpc, ndiv, band))
    return band, cpc, float(best["fpre_ghz"])


def bits(value, width, prefix):
    return [("%s%d" % (prefix, i), (value >> i) & 1) for i in range(width)]


def write_deck(path, header, netlist, ndiv, band, cpc, corner, vdd, vpre):
    f_out = ndiv * F_REF
    tmax = min(1.0 / (STEPS_PER_CYCLE * f_out), MAX_STEP)
    tstop = T_EN + CYCLE_LIMIT[ndiv] * T_REF
    pins = bits(ndiv, 5, "N") + bits(band, 3, "B") + bits(cpc, 6, "CPC")
    lines = [
        "* Godwit-clock loop bench: N = %d, corner %s, band %d, CPC = %d (written by bench/loop.py)"
        % (ndiv, corner, band, cpc),
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "pll.sp"),
        ".option method=trap",
        "* power-up: every node starts at 0 V (uic) but VCTRL, VBP and the ring's outputs, which",
        "* start near the tt preset; VDD ramps up in 1 ns. The dynamic logic has no DC operating",
        "* point, so the deck starts from a power-up state, not from .op.",
        "Vdd VDD 0 pwl(0 0 1n {vdd})",
        "* REF: 250 MHz, CMOS, first rising edge at t = 0",
        "Vref REF 0 pulse(0 {vdd} 0 20p 20p %.4g %.4g)" % (T_REF / 2 - 20e-12, T_REF),
    ]
    for name, val in pins:
        lines.append("V%s %s 0 %s" % (name, name, "{vdd}" if val else "0"))
    lines += [
        "Vbias_en BIAS_EN 0 {vdd}",
        "* preset held from t = 0, released before the PFD's enable",
        "Vpreset PRESET 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (T_REL, T_REL + 20e-12),
        "* PFD_EN rises 60 ps after a REF rising edge, as the REF-clocked logic would",
        "Vpfd_en PFD_EN 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (T_EN, T_EN + 20e-12),
        "xpll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 PRESET PFD_EN FL_EN"
        " BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD 0 pll",
        "Cload CKOUT 0 20f",
        "* ---- stand-in of lock_detect (behavioural, XSPICE; the RTL replaces it) ----",
        "* INW sampled 1 ns after each REF falling edge (win latches its flags there; they are not"
        "* held over the next rising edge: notes/win-inw-hold.md); FL_EN falls after KCUT = %d consecutive"
        % KCUT,
        "* in-window samples, LOCK rises after %d; the run stops there." % LOCK_COUNT,
        "ald_in [INW REF] [ld_inw ld_ref] ld_adc",
        "ald_refn ld_ref ld_refn ld_inv",
        "ald_clk ld_refn ld_clk ld_dly",
        "ald_zero ld_zero ld_low",
    ]
    prev = "ld_inw"
    for k in range(1, LOCK_COUNT + 1):
        lines.append("ald_s%d %s ld_clk null null ld_q%d null ld_dff" % (k, prev, k))
        prev = "ld_q%d" % k
    lines += [
        "ald_cut [%s] ld_cut_set ld_and" % " ".join("ld_q%d" % k for k in range(1, KCUT + 1)),
        "ald_lock [%s] ld_lock_set ld_and" % " ".join(
            "ld_q%d" % k for k in range(1, LOCK_COUNT + 1)),
        "ald_cutl ld_zero ld_zero ld_cut_set null ld_cut ld_fl_en ld_dff",
        "ald_lockl ld_zero ld_zero ld_lock_set null ld_lock null ld_dff",
        "ald_out [ld_fl_en ld_lock] [FL_EN LOCK] ld_dac",
        ".model ld_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)",
        ".model ld_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)",
        ".model ld_dly d_buffer(rise_delay=1n fall_delay=1n)",
        ".model ld_inv d_inverter(rise_delay=1p fall_delay=1p)",
        ".model ld_low d_pulldown(load=0)",
        ".model ld_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model ld_and d_and(rise_delay=1p fall_delay=1p)",
        ".ic v(VCTRL)=%.4g v(VBP)=%.4g v(xpll.op)=0.6 v(xpll.on)=0.3" % (vpre, vpre),
        ".save v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(OUTL) v(FL_EN) v(LOCK) i(Vdd)",
        ".tran %.4g %.6g 0 %.4g uic" % (tmax, tstop, tmax),
        ".control",
        "stop when v(LOCK) > %.4g" % (vdd / 2),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata loop.dat v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) i(Vdd)",
        ".endc",
        ".end",
    ]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return tstop


def rising_edges(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_rise(t, v, level):
    idx = np.nonzero(v > level)[0]
    return None if len(idx) == 0 else t[idx[0]]


def analyse(dat, vdd, ndiv, tstop, outdir):
    with open(dat) as fh:
        names = fh.readline().split()
    data = np.loadtxt(dat, skiprows=1)
    col = {n.lower(): i for i, n in enumerate(names)}
    t = data[:, 0]

    def get(name):
        key = name.lower()
        if key not in col:
            fail("vector %s missing from %s (has %s)" % (name, dat, names))
        return data[:, col[key]]

    ref_e = rising_edges(t, get("v(ref)"), vdd / 2)
    fb_e = rising_edges(t, get("v(fb)"), vdd / 2)
    ref_e = ref_e[ref_e > T_EN]
    if len(ref_e) < LOCK_COUNT + 2 or len(fb_e) < 4:
        fail("too few REF (%d) or FB (%d) edges" % (len(ref_e), len(fb_e)))
    errs = []
    for tr in ref_e:
        j = np.searchsorted(fb_e, tr)
        cands = [fb_e[k] for k in (j - 1, j) if 0 <= k < len(fb_e)]
        tf = min(cands, key=lambda x: abs(x - tr))
        errs.append(tf - tr)
    errs = np.array(errs)
    last = errs[-LOCK_COUNT:]
    figs = {"phase_err_ps": float(np.max(np.abs(last)) * 1e12)}
    t_win0, t_end = ref_e[-LOCK_COUNT - 1], t[-1]
    vctrl, vbp = get("v(vctrl)"), get("v(vbp)")
    sel = t >= t_win0
    figs["vctrl_final_v"] = float(np.mean(vctrl[sel]))
    figs["vbp_final_v"] = float(np.mean(vbp[sel]))
    t_lock = first_rise(t, get("v(lock)"), vdd / 2)
    t_cut = first_rise(t, vdd - get("v(fl_en)"), vdd / 2)
    if t_lock is not None:
        figs["lock_us"] = (t_lock - T_EN) * 1e6
    if t_cut is not None:
        figs["cut_us"] = (t_cut - T_EN) * 1e6
    ck_e = rising_edges(t, get("v(ckout)"), vdd / 2)
    ck_w = ck_e[ck_e >= t_win0]
    if len(ck_w) > 16:
        k = np.arange(len(ck_w))
        slope, icpt = np.polyfit(k, ck_w, 1)
        figs["f_out_ghz"] = 1e-9 / slope
        if ndiv == 16:
            tie = ck_w - (icpt + slope * k)
            x1 = 2.0 / len(tie) * np.sum(tie * np.exp(-2j * np.pi * F_REF * ck_w))
            phi1 = 2 * np.pi * abs(x1) / slope
            figs["spur_dbc"] = 20 * np.log10(max(phi1, 1e-12) / 2)
    if ndiv == 16:
        idd = -get("i(vdd)")
        figs["power_mw"] = float(np.sum(0.5 * (idd[sel][1:] + idd[sel][:-1]) * np.diff(t[sel])) / (t_end - t_win0) * vdd * 1e3)
    # per-cycle record for the datasheet's lock-transient plot
    vc_at = np.interp(ref_e, t, vctrl)
    with open(os.path.join(outdir, "lock_cycles.csv"), "w") as fh:
        fh.write("t_us,phase_err_ps,vctrl_v\n")
        for tr, e, v in zip(ref_e, errs, vc_at):
            fh.write("%.6f,%.3f,%.5f\n" % (tr * 1e6, e * 1e12, v))
    figs["ran_us"] = float(t_end * 1e6)
    figs["stopped_at_limit"] = int(t_end >= tstop * 0.999)
    return figs


def main():
    behav = []
    if len(sys.argv) > 2 and sys.argv[1] == "--behav":
        behav = [c for c in sys.argv[2].split(",") if c]
        unknown = set(behav) - set(CELLS)
        if unknown:
            fail("unknown cells %s" % sorted(unknown))
    outdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not outdir or not header:
        fail("SIGNOFF_DIR and SIGNOFF_HEADER must be set")
    ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "16")))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    if ndiv not in CYCLE_LIMIT:
        fail("N = %d is not a divide ratio of this bench (8 or 16)" % ndiv)
    os.makedirs(outdir, exist_ok=True)
    if behav:
        netlist = os.path.join(outdir, "cells_dev.spice")
        with open(netlist, "w") as out:
            out.write("* development netlist: stand-ins %s\n" % ",".join(behav))
            out.write(".param ndiv=%d\n" % ndiv)
            for cell in CELLS:
                src = os.path.join(ROOT, "bench/behav" if cell in behav else "spice", cell + ".sp")
                with open(src) as fh:
                    out.write(fh.read() + "\n")
    else:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            fail("SIGNOFF_NETLIST must be set")
    table, meta = load_table()
    band, cpc, fpre = choose(ndiv, table, meta)
    deck = os.path.join(outdir, "loop.sp")
    if "vpre_v" not in meta:
        fail("bench/loop_table_tt.csv has no vpre_v")
    vpre = float(meta["vpre_v"])
    start = time.time()
    tstop = write_deck(deck, header, netlist, ndiv, band, cpc, corner, vdd, vpre)
    dat = os.path.join(outdir, "loop.dat")
    if os.path.exists(dat):
        os.remove(dat)
    with open(os.path.join(outdir, "loop.log"), "w") as log:
        t_cpu = os.times()
        rc = subprocess.call(["ngspice", "-b", deck], cwd=outdir, stdout=log, stderr=subprocess.STDOUT)
        t_cpu = os.times().children_user - t_cpu.children_user + os.times().children_system - t_cpu.children_system
    text = open(os.path.join(outdir, "loop.log"), errors="replace").read()
    bad = [l for l in text.splitlines() if l.lower().startswith("error")
           or "aborted" in l.lower() or "timestep too small" in l.lower()]
    if rc != 0 or bad or not os.path.exists(dat):
        fail("ngspice failed (rc %d): %s; see %s/loop.log" % (rc, "; ".join(bad[:3]), outdir))
    seconds = time.time() - start
    figs = analyse(os.path.join(outdir, "loop.dat"), vdd, ndiv, tstop, outdir)
    print("band = %d" % band)
    print("cpc = %d" % cpc)
    print("fpre_tt_ghz = %.4f" % fpre)
    for name, val in figs.items():
        print("%s = %.6g" % (name, val))
    if "lock_us" not in figs:
        print("note: the lock flag never rose; lock_us not measured")
    print("sim_seconds = %.1f" % seconds)
    print("cpu_min_per_us = %.2f" % (t_cpu / 60.0 / figs["ran_us"]))
    print_bench_time(start)
    # loop.dat stays in the run folder (build/, never committed)


if __name__ == "__main__":
    main()

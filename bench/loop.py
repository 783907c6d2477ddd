#!/usr/bin/env python3
"""Loop bench: the whole transistor loop and the logic's RTL from a preset start, run on eight REF
cycles past the lock flag (K6)."""
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import deckparts  # noqa: E402
import ngrun  # noqa: E402
from bench_time import print_bench_time  # noqa: E402
from settle import idle_state  # noqa: E402
from model import band_search, fit, measure_ring  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.ctx import Ctx  # noqa: E402

CELLS = ["pfd", "cp", "lf", "bias", "ring", "obuf", "div", "win", "ilock"]
F_REF = 250e6
T_REF = 1.0 / F_REF
STEPS_PER_CYCLE = 100         # trap, 100 steps a cycle of the output (at least the 50 asked);
MAX_STEP = 2.4e-12            # and never above 2.4 ps (notes/loop-timestep.md): no divisor of
                              # the logic's 50 ps clock to output (notes/settle-logic-output-stop.md)
CYCLE_LIMIT = 80              # REF cycles at most for the lock flag; with the preset and eight
                              # more, 376 ns: about 50 CPU-min at S4's 134 CPU-min a simulated us
HOLD_CYCLES = 8               # REF cycles judged past the lock flag (K6)
SEG_CYCLES = 4                # REF cycles a segment of the run: one progress line each
PRESET_TOL = 2e-3             # VCTRL within 2 mV of V_PRE when PRESET releases
# the logic starts at band search's end with the model's band, as in the settle bench
T_HOLD = 2.5 * T_REF          # the logic's start state held past its reset's release (REF edge 1)
T_EN_GUESS = 10 * T_REF + 0.1e-9   # the logic's PFD enable or later: after its first CPC pass
                                   # PRESET falls at 32 ns and PFD_EN rises at 36 ns (tt)


def fail(msg, proc=None):
    if proc is not None and proc.poll() is None:
        proc.terminate()
        proc.wait()
    print("loop bench error: " + msg, file=sys.stderr, flush=True)
    sys.exit(1)


def say(msg):
    """A progress line in the bench's output (never 'name = number': signoff reads those)."""
    print("loop: " + msg, flush=True)


def control(vdd, tstop):
    """The run in segments of SEG_CYCLES REF cycles: each writes its new points to seg_K
    (K = 1, 2, ...) and says so. Once the lock flag has risen, the run ends HOLD_CYCLES + 1/2 REF
    cycles later less the logic's clock to output: the flag rises that long after a REF edge, so
    the end falls halfway between the eighth REF edge past the flag and the ninth. It also ends at
    tstop, or where the transient stopped advancing (a failed run)."""
    lvl = vdd / 2
    return [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "let t_cap = %.6g" % tstop,
        "let t_end = t_cap",
        "let t_flag = 0",
        "let t_seg = %.6g" % (T_EN_GUESS + SEG_CYCLES * T_REF),
        "let n0 = 0",
        "let k = 0",
        "stop when time > $&t_seg",
        "run",
        "let t_last = 0",
        "let t_now = time[length(time)-1]",
        "while 1",
        "  let n1 = length(time) - 1",
        "  let s_t = time[n0,n1]",
        "  let s_ref = v(REF)[n0,n1]",
        "  let s_fb = v(FB)[n0,n1]",
        "  let s_vctrl = v(VCTRL)[n0,n1]",
        "  let s_fl_en = v(FL_EN)[n0,n1]",
        "  let s_lock = v(LOCK)[n0,n1]",
        "  let s_preset = v(PRESET)[n0,n1]",
        "  let s_pfd_en = v(PFD_EN)[n0,n1]",
        "  let k = k + 1",
        "  setscale s_t",
        "  wrdata seg_$&k s_ref s_fb s_vctrl s_fl_en s_lock s_preset s_pfd_en",
        "  setscale time",
        "  echo \"loop_segment $&k $&t_now\"",
        "  let n0 = n1",
        "  if (t_flag = 0) & (vecmax(v(LOCK)) > %.4g)" % lvl,
        "    meas tran t_lock when v(LOCK)=%.4g rise=1" % lvl,
        "    let t_flag = t_lock",
        "    let t_end = t_flag + %.6g" % ((HOLD_CYCLES + 0.5) * T_REF - deckparts.CTRL_TCQ),
        "    if t_end > t_cap",
        "      let t_end = t_cap",
        "    end",
        "  end",
        "  if (t_now > t_end - %.4g) | (t_now <= t_last)" % MAX_STEP,
        "    break",
        "  end",
        "  let t_seg = t_seg + %.6g" % (SEG_CYCLES * T_REF),
        "  if t_seg > t_end",
        "    let t_seg = t_end",
        "  end",
        "  delete all",
        "  stop when time > $&t_seg",
        "  resume",
        "  let t_last = t_now",
        "  let t_now = time[length(time)-1]",
        "end",
        "option numdgt=12",
        "wrdata loop.dat v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(FL_EN) v(LOCK) v(PFD_EN)"
        " v(PRESET) i(Vdd)",
        "echo \"loop_tend $&t_now\"",
        "rusage all",
        ".endc",
    ]


def write_deck(path, ctx, header, netlist, ndiv, band, cpc, ics, tstop, vvp):
    f_out = ndiv * F_REF
    tmax = min(1.0 / (STEPS_PER_CYCLE * f_out), MAX_STEP)
    lines = [
        "* Godwit-clock loop bench: N = %d, corner %s, band %d loaded into the logic, CPC = %d"
        " (written by bench/loop.py)" % (ndiv, ctx["corner"], band, cpc),
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "pll.sp"),
        ".option method=trap",
        "* start (uic; the dynamic logic has no DC operating point): supply on, bias, pumps,",
        "* injection and filter at their operating point with VCTRL at V_PRE, VDD among the ICs, so",
        "* that a capacitor starts right whichever rail it returns to; the rest from 0 V",
        "Vdd VDD 0 {vdd}",
        "* REF: 250 MHz through a kit inverter pair, first rising edge at t = 0",
        "Vrefi REFI 0 pulse(0 {vdd} 0 20p 20p %.4g %.4g)" % (T_REF / 2 - 20e-12, T_REF),
        deckparts.buffer("xref", "REFI", "REF").rstrip(),
        "* N, band, CPC, PRESET, PFD_EN, FL_EN, BIAS_EN and LOCK from the logic, started as band",
        "* search leaves it (bench/ctrl_deck.sv, START = 1)",
        deckparts.ctrl(os.path.basename(vvp)).rstrip(),
        "xpll REF N0 N1 N2 N3 N4 B0 B1 B2 CPC0 CPC1 CPC2 CPC3 CPC4 CPC5 PRESET PFD_EN FL_EN"
        " BIAS_EN CKOUT FB INW OUTL VCTRL VBP VDD 0 pll",
        "Cload CKOUT 0 20f",
        ".ic v(xpll.op)=0.6 v(xpll.on)=0.3",
    ]
    items = sorted(ics.items())
    for k in range(0, len(items), 6):
        lines.append(".ic " + " ".join("v(%s)=%.7g" % kv for kv in items[k:k + 6]))
    lines += [
        ".save v(REF) v(FB) v(CKOUT) v(VCTRL) v(VBP) v(INW) v(OUTL) v(FL_EN) v(LOCK) v(PFD_EN)"
        " v(PRESET) i(Vdd)",
        ".tran %.4g %.6g 0 %.4g uic" % (tmax, tstop, tmax),
    ] + control(ctx["vdd"], tstop) + [".end"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


class Progress:
    """Edges gathered segment by segment; one line a segment: the REF cycles done, their phase
    errors, injection and lock."""

    def __init__(self, vdd, v_pre, outdir, cycle_cap):
        self.vdd, self.v_pre, self.outdir, self.cap = vdd, v_pre, outdir, cycle_cap
        self.ref, self.fb = np.zeros(0), np.zeros(0)
        self.errs = []                   # (REF edge, error) of every cycle reported
        self.cut = self.flag = None
        self.t_rel = self.t_en = None     # the logic's PRESET release and PFD enable
        self.vctrl_rel = None             # VCTRL at PRESET's release
        self.t0 = time.time()

    def segment(self, k, proc):
        path = os.path.join(self.outdir, "seg_%d" % k)
        try:
            w = ngrun.wrdata(path)
        except ngrun.SimError:
            return                       # a stalled run's one-point segment: the log says why
        finally:
            if os.path.exists(path):
                os.remove(path)
        t = w["s_t"]
        lvl = self.vdd / 2
        self.ref = np.concatenate([self.ref, ngrun.edges(t, w["s_ref"], lvl)])
        self.fb = np.concatenate([self.fb, ngrun.edges(t, w["s_fb"], lvl)])
        if self.t_rel is None:
            e = ngrun.edges(t, w["s_preset"], lvl, rising=False)
            self.t_rel = float(e[0]) if len(e) else None
        if self.t_en is None:
            e = ngrun.edges(t, w["s_pfd_en"], lvl)
            self.t_en = float(e[0]) if len(e) else None
        if self.vctrl_rel is None and self.t_rel is not None:
            self.vctrl_rel = float(np.interp(self.t_rel, t, w["s_vctrl"]))
            if abs(self.vctrl_rel - self.v_pre) > PRESET_TOL:
                fail("PRESET left VCTRL at %.4f V against V_PRE %.4f V at its release (more than"
                     " %.0f mV off): not a preset start" % (self.vctrl_rel, self.v_pre,
                                                            PRESET_TOL * 1e3), proc)
        if self.t_en is None:
            return
        if self.cut is None:
            e = ngrun.edges(t, w["s_fl_en"], lvl, rising=False)
            e = e[e > self.t_en]
            self.cut = float(e[0]) if len(e) else None
        if self.flag is None:
            self.flag = ngrun.first_above(t, w["s_lock"], lvl)
        # cycles whose FB edge can no longer move: REF edges half a cycle before the segment's end
        done = self.ref[(self.ref > self.t_en) & (self.ref <= t[-1] - T_REF / 2)]
        new = done[len(self.errs):]
        errs = ngrun.nearest_errors(new, self.fb)
        self.errs += list(zip(new, errs))
        last32 = np.array([e for _, e in self.errs[-deckparts.LOCK_COUNT:]])
        state = ("lock flag at cycle %d" % self.cycle(self.flag) if self.flag is not None else
                 "injection cut at cycle %d" % self.cycle(self.cut) if self.cut is not None else
                 "injecting")
        if len(errs):
            say("REF cycle %d of at most %d after the PFD's enable: phase error %s ps (largest "
                "of the last %d: %.1f ps); %s; %.1f ns simulated, %.1f min"
                % (len(self.errs), self.cap, " ".join("%.1f" % (e * 1e12) for e in errs),
                   len(last32), np.max(np.abs(last32)) * 1e12, state, t[-1] * 1e9,
                   (time.time() - self.t0) / 60))

    def cycle(self, t):
        return int(np.sum(self.ref[self.ref > self.t_en] < t))


def run_deck(outdir, deck, vdd, v_pre, cycle_cap):
    """ngspice on the deck, its output to loop.log as it comes; a progress line a segment."""
    ngrun.spiceinit(outdir)
    argv = ["ngspice", "-b", deck]
    if shutil.which("stdbuf"):
        argv = ["stdbuf", "-oL"] + argv      # piped, ngspice holds its output to the end
    else:
        say("no stdbuf on PATH: the progress lines come when ngspice ends")
    prog = Progress(vdd, v_pre, outdir, cycle_cap)
    before = os.times()
    with open(os.path.join(outdir, "loop.log"), "w") as log:
        proc = subprocess.Popen(argv, cwd=outdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", bufsize=1)
        for line in proc.stdout:
            log.write(line)
            if line.startswith("loop_segment"):
                log.flush()
                prog.segment(int(line.split()[1]), proc)
        rc = proc.wait()
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    return rc, cpu, prog


def analyse(dat, vdd, ndiv, tstop, outdir):
    w = ngrun.wrdata(dat)
    t = w["time"]
    t_end = float(t[-1])
    ref_e = ngrun.edges(t, w["v(ref)"], vdd / 2)
    fb_e = ngrun.edges(t, w["v(fb)"], vdd / 2)
    t_en = ngrun.first_above(t, w["v(pfd_en)"], vdd / 2)
    if t_en is None:
        fail("the logic never enabled the PFD")
    # the run's cycles: REF edges after the PFD's enable, the last a quarter cycle before the end
    ref_e = ref_e[(ref_e > t_en) & (ref_e <= t_end - T_REF / 4)]
    if len(ref_e) < deckparts.LOCK_COUNT + 2 or len(fb_e) < 4:
        fail("too few REF (%d) or FB (%d) edges" % (len(ref_e), len(fb_e)))
    errs = ngrun.nearest_errors(ref_e, fb_e)
    t_lock = ngrun.first_above(t, w["v(lock)"], vdd / 2)
    cuts = ngrun.edges(t, w["v(fl_en)"], vdd / 2, rising=False)
    cuts = cuts[cuts > t_en]
    held = 0 if t_lock is None else int(np.sum(ref_e > t_lock))
    ok = held >= HOLD_CYCLES
    # the last 32 cycles, as whole REF periods: from the edge before the first to the last
    t_a, t_b = ref_e[-deckparts.LOCK_COUNT - 1], ref_e[-1]
    sel = (t >= t_a) & (t <= t_b)
    figs = {}
    tag = "" if ok else "_unheld"
    figs["phase_err%s_ps" % tag] = float(np.max(np.abs(errs[-deckparts.LOCK_COUNT:])) * 1e12)
    figs["held_cycles"] = held
    figs["vctrl_final_v"] = float(np.mean(w["v(vctrl)"][sel]))
    figs["vbp_final_v"] = float(np.mean(w["v(vbp)"][sel]))
    if t_lock is not None:
        figs["lock_us"] = (t_lock - t_en) * 1e6
    if len(cuts):
        figs["cut_us"] = (float(cuts[0]) - t_en) * 1e6
    ck_e = ngrun.edges(t, w["v(ckout)"], vdd / 2)
    ck_w = ck_e[(ck_e >= t_a) & (ck_e <= t_b)]
    if len(ck_w) > 16:
        k = np.arange(len(ck_w))
        slope, icpt = np.polyfit(k, ck_w, 1)
        figs["f_out_ghz"] = 1e-9 / slope
        if ndiv == 16:
            # spur: CKOUT's time-interval error at f_REF taken as phase modulation
            tie = ck_w - (icpt + slope * k)
            x1 = 2.0 / len(tie) * np.sum(tie * np.exp(-2j * np.pi * F_REF * ck_w))
            figs["spur_dbc"] = 20 * np.log10(max(2 * np.pi * abs(x1) / slope, 1e-12) / 2)
    if ndiv == 16:
        idd = -w["i(vdd)"][sel]
        ts = t[sel]
        figs["power%s_mw" % tag] = float(np.sum(0.5 * (idd[1:] + idd[:-1]) * np.diff(ts))
                                         / (ts[-1] - ts[0]) * vdd * 1e3)
    vc_at = np.interp(ref_e, t, w["v(vctrl)"])
    with open(os.path.join(outdir, "lock_cycles.csv"), "w") as fh:
        fh.write("t_us,phase_err_ps,vctrl_v\n")
        for tr, e, v in zip(ref_e, errs, vc_at):
            fh.write("%.6f,%.3f,%.5f\n" % (tr * 1e6, e * 1e12, v))
    figs["ran_us"] = t_end * 1e6
    figs["stopped_at_limit"] = int(t_end >= tstop * 0.999)
    return figs, held, t_lock


def choose(ndiv):
    """Band search's model on this corner's ring (the band loaded into the logic), CPC from the
    register defaults (the idle state's pumps; the logic sets its own), and the
    cycles allowed for the lock flag from the model's lock time on this corner's blocks
    (+ 32 cycles + 20 %)."""
    ctx = Ctx.from_env("meas")
    k_dac, h = band_search.register_defaults()
    ring = measure_ring.measure(ctx, lambda fp: [band_search.search(fp, ndiv)[0]])
    band = band_search.search(ring["f_pre"], ndiv)[0]
    cpc = band_search.cpc(k_dac, h, band, ndiv)
    if not 1 <= cpc <= 63:
        fail("CPC %d out of the 6-bit range for N = %d, band %d" % (cpc, ndiv, band))
    blocks = fit.measure_all(ctx, [cpc])
    measure_ring.add_reach(ctx, ring, fit.vbp_push(blocks))
    lt = model_loop.lock_time(fit.make_loop(ring, blocks, ndiv, band, cpc), ring["v_pre"], True)
    if not lt["locked_all"]:
        fail("the model does not lock from V_PRE at every phase: no run length")
    cycles = min(int(math.ceil(1.2 * (lt["worst_s"] / T_REF + deckparts.LOCK_COUNT))), CYCLE_LIMIT)
    ics = idle_state(ctx, ring["v_pre"], cpc)
    if "xpll.xlf.vpr" in ics:
        ics["xpll.xlf.vpr"] = ring["v_pre"]       # PRESET on from the start (off in the .op)
    return ctx, band, cpc, ring, lt["worst_s"], cycles, ics


def main():
    outdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not outdir or not header or not netlist:
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "16")))
    if ndiv not in (8, 16):
        fail("N = %d is not a divide ratio of this bench (8 or 16)" % ndiv)
    start = time.time()
    say("N = %d, corner %s: measuring this corner's ring and blocks (band search's model, CPC,"
        " the model's lock time, the preset state)" % (ndiv, os.environ.get("SIGNOFF_CORNER", "?")))
    try:
        ctx, band, cpc, ring, t_model, cycles, ics = choose(ndiv)
    except (ngrun.SimError, ValueError) as e:
        fail(str(e))
    meas_cpu = ngrun.CPU[0]
    run_cycles = cycles + HOLD_CYCLES
    tstop = T_EN_GUESS + run_cycles * T_REF
    deck = os.path.join(outdir, "loop.sp")
    try:
        vvp = deckparts.ctrl_compile(outdir, 1, ndiv, band, cpc, T_HOLD)
    except deckparts.CtrlError as e:
        fail(str(e))
    write_deck(deck, dict(corner=ctx.corner, vdd=ctx.vdd), header, netlist, ndiv, band, cpc, ics,
               tstop, vvp)
    for f in os.listdir(outdir):
        if f == "loop.dat" or f.startswith("seg_"):
            os.remove(os.path.join(outdir, f))
    say("band %d, CPC %d, V_PRE %.4f V; the whole transistor loop: the logic from band search's end"
        " (PRESET on until its CPC pass), then the lock flag within %d cycles and %d more (at most"
        " %.0f ns), a line every %d cycles" % (band, cpc, ring["v_pre"], cycles, HOLD_CYCLES,
                                               tstop * 1e9, SEG_CYCLES))
    say("RTL: godwit_ctrl (d_cosim, Icarus) from band search's end: PRESET's release, the PFD's"
        " enable, injection's arming and cut, the lock flag, N, band and CPC")
    say("model: band search (model/band_search.py's choice on this corner's ring, band %d, loaded"
        " into the RTL at its start)" % band)
    rc, t_cpu, prog = run_deck(outdir, deck, ctx.vdd, ring["v_pre"], run_cycles)
    dat = os.path.join(outdir, "loop.dat")
    text = open(os.path.join(outdir, "loop.log"), errors="replace").read()
    bad = ngrun.failed(text, rc)
    if bad or not os.path.exists(dat):
        fail("ngspice: %s; see %s/loop.log" % (bad or "no data", outdir))
    if prog.vctrl_rel is None:
        fail("no segment of the run reached PRESET's release; see %s/loop.log" % outdir)
    figs, held, t_lock = analyse(dat, ctx.vdd, ndiv, tstop, outdir)
    try:
        rtl = deckparts.ctrl_check(text, ndiv, band)
    except deckparts.CtrlError as e:
        fail(str(e))
    iters = re.findall(r"^Transient iterations = (\d+)", text, re.M)
    if not iters:
        fail("no Newton iteration count (rusage) in %s/loop.log" % outdir)
    print("band = %d" % band)
    print("cpc = %d" % rtl["cpc"])
    print("cpc_model = %d" % cpc)
    print("vpre_v = %.4f" % ring["v_pre"])
    print("fpre_ghz = %.4f" % (ring["f_pre"][band] / 1e9))
    print("preset_err_mv = %.3f" % ((prog.vctrl_rel - ring["v_pre"]) * 1e3))
    print("model_lock_us = %.4f" % (t_model * 1e6))
    print("cycle_cap = %d" % run_cycles)
    for name, val in figs.items():
        print("%s = %.6g" % (name, val))
    if t_lock is None:
        print("note: the lock flag never rose in %d REF cycles; phase_err_ps%s, lock_us not measured"
              " (phase_err_unheld_ps: the run's last %d cycles)"
              % (run_cycles, ", power_mw" if ndiv == 16 else "", deckparts.LOCK_COUNT))
    elif held < HOLD_CYCLES:
        print("note: the run ended %d REF cycles past the lock flag, %d wanted; phase_err_ps%s not"
              " measured (phase_err_unheld_ps: the run's last %d cycles, some of them the ones that"
              " set the flag)" % (held, HOLD_CYCLES, ", power_mw" if ndiv == 16 else "",
                                  deckparts.LOCK_COUNT))
    print("meas_cpu_min = %.2f" % (meas_cpu / 60))
    print("cpu_min_per_us = %.2f" % (t_cpu / 60.0 / figs["ran_us"]))
    print("whole_deck_sim_ns = %.1f" % (figs["ran_us"] * 1e3))
    print_bench_time(start, figs["ran_us"] * 1e-6, int(iters[-1]))


if __name__ == "__main__":
    main()

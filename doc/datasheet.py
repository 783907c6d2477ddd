#!/usr/bin/env python3
"""Write doc/datasheet.md from a sign-off run's bench folders.

    python3 doc/datasheet.py RUN_FOLDER "RUN NAME"

RUN_FOLDER is a signoff output folder (for example build/signoff/godwit after `signoff run
signoff/godwit.toml`); each bench run under RUN_FOLDER/spec/<bench>/<corner...>/ left its figures
as `name = number` lines in command.log (command benches) or run.log (deck benches). Every figure
in the datasheet is copied from there; RUN NAME says which run it was (command, date).
"""
import json
import os
import re
import sys

DOC = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, DOC)
import wire_load  # noqa: E402  rows, limits and margins, as the wire-load document reads them
PAT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(folder):
    out = {}
    for log in ("command.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            with open(path, errors="replace") as fh:
                for line in fh:
                    m = PAT.match(line)
                    if m:
                        out[m.group(1)] = float(m.group(2))
    return out


def runs(root, bench):
    base = os.path.join(root, "spec", bench)
    if not os.path.isdir(base):
        return {}
    return {d: figures(os.path.join(base, d)) for d in sorted(os.listdir(base))
            if os.path.isdir(os.path.join(base, d))}


TIMED = ("ring", "drift", "div", "pump", "pfdcp", "buffer", "settle", "model", "loop")  # command benches


def fmt(v):
    if v is None:
        return "-"
    return "%.4g" % v


def table(title, rows, cols, note=""):
    lines = ["### " + title, ""]
    if note:
        lines += [note, ""]
    lines.append("| " + " | ".join(["figure"] + cols) + " |")
    lines.append("|" + "---|" * (len(cols) + 1))
    for name, label in rows:
        lines.append("| %s | %s |" % (label, " | ".join(fmt(c.get(name)) for c in
                                                       [cols_data[k] for k in cols])))
    return "\n".join(lines) + "\n"


cols_data = {}
# A section's sentence on what its bench leaves out.
NOTES = {"drift": "The bench chooses each N's band at one of these two extremes and judges its reach at "
                  "the other; it judges no supply change at a fixed temperature. Such a change can leave "
                  "the band out of reach at fast process: at ff and 125 °C band search at 0.735 V keeps "
                  "band 1 for N = 14 (3.5 GHz; bands 1 and 2 preset at 3.207 and 3.983 GHz), and at "
                  "0.665 V band 1 reaches only 3.193 GHz, V_CTRL at 0.15 V, the fast end of its usable "
                  "range (the logic bench's plants ff_hot_hv and ff_hot_lv: model bench runs at ff with "
                  "--at temp=125 and --at vdd=0.665, 2026-12-23). After a supply change the chip relies "
                  "on CTRL.RELOCK or a new start-up."}


def fast_lock_gain(data):
    """One sentence, computed from the model's figures, on what injection gains (K8)."""
    starts = (("lock_far", "lock from the far end of the chosen band's usable V_CTRL range"),
              ("relock", "re-lock after a loss of lock (lol flag to lock flag)"),
              ("lock", "lock from a preset after band search"))
    gains, used = {}, set()
    for key, _ in starts:
        g = []
        for corner, figs in data.items():
            fast, plain = figs.get(key + "_fast_us"), figs.get(key + "_plain_us")
            if fast is not None and plain:
                g.append((100.0 * (plain - fast) / plain, corner))
                used.add(corner)
        gains[key] = g
    if not all(gains.values()):
        return ("What fast lock gains: not computed (the run printed no model lock figures with "
                "and without injection for every start).\n")

    def phrase(g, what):
        (lo, c_lo), (hi, c_hi) = min(g), max(g)
        span = "%.0f %%" % lo if round(lo) == round(hi) else "%.0f..%.0f %%" % (lo, hi)
        if max(abs(lo), abs(hi)) < 5:
            return "gains almost nothing on %s (%s)" % (what, span)
        if hi <= 0:
            return "lengthens %s by %s" % (what, span.replace("-", ""))
        if lo < 0:
            return ("shortens %s by up to %.0f %% (%s) and lengthens it by up to %.0f %% (%s)"
                    % (what, hi, c_hi, -lo, c_lo))
        return "shortens %s by %s" % (what, span)
    parts = [phrase(gains[k], what) for k, what in starts]
    return ("Model, N = 16, worst of 16 start phases or REF phase jumps, at %s: fast lock %s, %s, "
            "and %s (the design review, section Review of the corners landing, K8).\n"
            % (", ".join(sorted(used)), parts[0], parts[1], parts[2]))


def rows_table(root):
    """Every row: its limit, its figure at each corner and setting, its least margin."""
    path = os.path.join(root, "spec", "values.csv")
    if not os.path.exists(path):
        return ["### Rows", "", "No spec/values.csv in the run folder: no row figures.", ""]
    vals = wire_load.values(path)
    corners, rows, _ = wire_load.config()
    out = ["### Rows", "",
           "Every row of the specification and the project's own, its limit, the figure at each "
           "corner it is judged at (at N = 16 and N = 8 where the row is judged at both), and the "
           "least margin to the nearer limit in the row's unit (negative: missed), with where it "
           "falls.", "",
           "| row | limit | " + " | ".join(corners) + " | least margin | where |",
           "|---|---|" + "---|" * len(corners) + "---|---|"]
    for r in rows:
        got = {w: v for (n, w), v in vals.items() if n == r["name"]}
        cells = []
        for c in corners:
            mine = sorted(((w, v) for w, v in got.items() if w.split()[0] == c),
                          key=lambda wv: -int(wv[0].split("ndiv=")[1]) if "ndiv=" in wv[0] else 0)
            if not mine:
                cells.append("-")
            elif len(mine) == 1 and " " not in mine[0][0]:
                cells.append(fmt(mine[0][1]))
            else:
                cells.append(", ".join("%s: %s" % (w.split(" ", 1)[1].replace("ndiv=", "N = ")
                                                    if " " in w else "", fmt(v)) for w, v in mine))
        ms = [(wire_load.margin(r, v), w) for w, v in got.items() if wire_load.margin(r, v) is not None]
        m, mw = min(ms) if ms else (None, "not measured" if not got else "no limit")
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        out.append("| %s | %s | %s | %s | %s |" % (name, wire_load.limit(r), " | ".join(cells),
                                                     fmt(m), mw))
    return out + [""]


def first(data, key):
    """A figure from the first run (in sorted order) that printed it, with that run's name."""
    for run, figs in sorted(data.items(), key=lambda rf: rf[0] != "tt"):
        if key in figs:
            return figs[key], run
    return None, None


def power_table(root):
    """Power at 4 GHz by block at tt: each block's own bench, the whole loop's, and the routed
    logic's estimate from the flow bench beside it."""
    ring, div = runs(root, "ring").get("tt", {}), runs(root, "div").get("tt", {})
    win, pump = runs(root, "win").get("tt", {}), runs(root, "pump").get("tt", {})
    whole = runs(root, "loop").get("tt_ndiv_16", {}).get("power_mw")
    parts = [("ring, near 4 GHz", ring.get("power_ring_mw"), "ring, tt"),
             ("divider, N = 16", div.get("power_div_mw"), "div, tt"),
             ("output buffer #1, 20 fF", div.get("power_obuf_mw"), "div, tt"),
             ("output buffer #2, into the divider", div.get("power_obuf2_mw"), "div, tt"),
             ("window cell", None if win.get("power_win_uw") is None else win["power_win_uw"] / 1e3,
              "win, tt"),
             ("both pumps and their replica amplifiers, idle, greatest CPC",
              None if pump.get("power_idle_hi_uw") is None else pump["power_idle_hi_uw"] / 1e3,
              "pump, tt")]
    out = ["### Power by block at 4 GHz (tt)", "",
           "Each block from its own bench at tt; the whole loop from the loop bench at tt, N = 16, "
           "over its last 32 REF cycles. The rest (bias, PFD, filter, injection, and the blocks' "
           "operating points differing between benches) is the whole less the listed blocks.", "",
           "| block | power (mW) | bench |", "|---|---|---|"]
    for label, v, bench in parts:
        out.append("| %s | %s | %s |" % (label, fmt(v), bench))
    vs = [v for _, v, _ in parts]
    # a block not measured leaves the rest unknown, not larger
    rest = None if whole is None or None in vs else whole - sum(vs)
    out.append("| whole loop, analog | %s | loop, tt, N = 16 |" % fmt(whole))
    out.append("| rest | %s | whole less the listed |" % fmt(rest))
    logic, lrun = first(runs(root, "flow"), "logic_power_uw")
    if logic is None:
        out.append("| logic, routed (estimate) | - | flow, not run or no power figure |")
        return out + [""]
    figs = runs(root, "flow")[lrun]
    out.append("| logic, routed (estimate) | %s | flow, %s |" % (fmt(logic / 1e3), lrun))
    out.append("| whole loop, analog, and logic | %s | sum |"
               % fmt(None if whole is None else whole + logic / 1e3))
    act = figs.get("logic_power_input_activity")
    split = [figs.get(k) for k in ("logic_power_internal_uw", "logic_power_switching_uw",
                                   "logic_power_leakage_uw")]
    out += ["", "The loop bench runs the logic's RTL through d_cosim, which draws nothing from VDD: the "
            "whole loop's figure is the analog blocks alone. The logic's is OpenSTA's estimate on the "
            "routed design with its extracted parasitics (flow bench, flow/power.tcl) at the kit's "
            "typical library (TT, 0.70 V, 25 C), REF at %s MHz and FB at %s MHz (in lock, at REF's rate), "
            "every data input at %s transitions a cycle, duty 0.5: a stated default, not simulated "
            "activity; OpenSTA carries it through the flops and gates. Of it: internal %s uW, "
            "switching %s uW, leakage %s uW." % (
                fmt(figs.get("logic_power_ref_mhz")), fmt(figs.get("logic_power_fb_mhz")),
                fmt(act), fmt(split[0]), fmt(split[1]), fmt(split[2]))]
    return out + [""]


def jitter_table(root):
    data = runs(root, "model")
    out = ["### Jitter by source at 4 GHz (bench model)", "",
           "rms, integrated from 10 kHz to 100 MHz, from each source's device noise through the "
           "sampled loop; the sources add in power. The reference is taken noise-free.", "",
           "| source | " + " | ".join(data) + " |", "|---|" + "---|" * len(data)]
    for key, label in [("jitter_ring_ps", "ring (ps)"), ("jitter_pump_ps", "pumps (ps)"),
                       ("jitter_bias_ps", "bias (ps)"), ("jitter_div_obuf_ps", "divider and buffer (ps)"),
                       ("jitter_ps", "total (ps)")]:
        out.append("| %s | %s |" % (label, " | ".join(fmt(f.get(key)) for f in data.values())))
    return out + ["", "Phase noise by source at ss: ![phase noise](phase_noise_ss.png)", ""]


def area_table(root):
    a, arun = first(runs(root, "model"), "analog_area_um2")
    f, frun = first(runs(root, "flow"), "core_area_um2")
    out = ["### Area", "",
           "| part | area (um2) | from |", "|---|---|---|",
           "| analog blocks, devices and ideal capacitors at the stated density (estimate) | %s | "
           "model bench, %s |" % (fmt(a), arun or "not run"),
           "| logic, routed core | %s | flow bench, %s |" % (fmt(f), frun or "not run")]
    if a is not None and f is not None:
        out.append("| total | %s | sum |" % fmt(a + f))
    return out + [""]


def wire_table():
    path = os.path.join(DOC, "wire_load.md")
    out = ["### Doubled wire loads", "",
           "Every row at 0.15 and 0.3 fF, its margins and how they moved: doc/wire_load.md "
           "(generated by doc/wire_load.py from `make wire2` against a sign-off run, both named "
           "there). Its summary, copied:", ""]
    if not os.path.exists(path):
        return out + ["doc/wire_load.md is missing.", ""]
    text = open(path).read()
    for head in ("## Rows missed at 0.3 fF", "## Margins that move most"):
        i = text.find(head)
        if i < 0:
            out += ["(doc/wire_load.md has no section '%s'.)" % head[3:], ""]
            continue
        j = text.find("\n## ", i + 3)
        out += ["#" + text[i:j if j > 0 else None].strip(), ""]
    return out


def faults_table(root):
    path = os.path.join(root, "report.json")
    out = ["### Planted faults", ""]
    if not os.path.exists(path):
        return out + ["No report.json in the run folder.", ""]
    rep = json.load(open(path))
    c = rep.get("checks", {}).get("faults")
    if c is None:
        return out + ["The run's report has no faults check.", ""]
    out += ["Each fault is a patch in tests/faults/, planted by signoff in a copy of the project; it "
            "must turn a passing row into a failing one. The faults check: %s." % c.get("status", "-"),
            "", "| fault | result | what signoff said |", "|---|---|---|"]
    for it in c.get("items", []):
        out.append("| %s | %s | %s |" % (it.get("name", "-"), it.get("status", "-"),
                                         it.get("text", "").replace("|", "/").replace("\n", " ")))
    if not c.get("items"):
        out.append("| - | %s | %s |" % (c.get("status", "-"), "; ".join(c.get("notes", [])) or "-"))
    return out + [""]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    root, name = sys.argv[1], sys.argv[2]
    out = ["# Godwit-clock datasheet",
           "",
           "Generated by doc/datasheet.py from the bench folders of one sign-off run; do not edit by "
           "hand. Run: %s. A '-' is a figure the run did not print (the bench printed no such line, "
           "or the run did not get that far); what is unmet or not built yet is in signoff/pending, "
           "with its reason." % name,
           ""]
    out += rows_table(root)
    out += area_table(root)
    out += power_table(root)
    out += jitter_table(root)
    out += ["### Plots", "",
            "Tuning curves at the four corners (bench ring): ![tuning](tuning.png)", "",
            "Lock transient at tt, N = 16 (bench loop): ![lock](lock_n16_tt.png)", "",
            "Phase noise by source at ss (bench model): ![phase noise](phase_noise_ss.png)", "",
            "Drawn by `make docs` (doc/plots.py, doc/plot_noise.py) from the same run's folders.", ""]
    global cols_data
    ring = runs(root, "ring")
    if ring:
        cols_data = ring
        cols = list(ring)
        rows = [("vpre_v", "V_PRE (V)"), ("f_low_ghz", "lowest f, band 0 (GHz)"),
                ("f_high_ghz", "highest f, band 7 (GHz)"), ("overlap_min_pct", "least band overlap (%)"),
                ("step_max", "largest band step"), ("preset_reach_pct", "least reach from V_PRE (%)"),
                ("preset_gap_pct", "largest gap, target to nearest preset (%)"),
                ("band_margin_pct", "least margin of the chosen band (%)"),
                ("kvbp_ratio_min", "least K_VBP / K_V"),
                ("vbp_win_lo_v", "VBP alone, monotonic window, low end (V)"),
                ("vbp_win_hi_v", "VBP alone, monotonic window, high end (V)"),
                ("i_d2_ua", "2I_D a stage at V_PRE (uA)"), ("gmb_ms", "gm_b of VBP (mS)"),
                ("vbp_clamp_v", "VBP clamp, 1 mA in (V)"), ("f_clamp_b0_ghz", "band 0 at the VBP clamp (GHz)"),
                ("kick_fmin_ghz", "least f during a 1 mA, 4 ns kick into VBP (GHz)"),
                ("power_ring_mw", "ring power near 4 GHz (mW)")]
        for b in range(8):
            rows += [("fmin_b%d_ghz" % b, "band %d: f at the slow VCTRL clamp (GHz)" % b),
                     ("fmax_b%d_ghz" % b, "band %d: f at VCTRL = 0.15 V (GHz)" % b),
                     ("fpre_b%d_ghz" % b, "band %d: f at V_PRE (GHz)" % b),
                     ("kv_b%d_ghz_per_v" % b, "band %d: K_V at V_PRE (GHz/V)" % b),
                     ("kvbp_b%d_ghz_per_v" % b, "band %d: K_VBP at V_PRE, VBN held (GHz/V)" % b)]
        out.append(table("Ring and bias (bench ring)", rows, cols))
    for bench, title, rows in [
        ("div", "Divider through output buffer #2 (bench div)",
         [("errors", "failing (N, f) pairs"), ("f_ring_hi_ghz", "ring's highest reachable f (GHz)"),
          ("f_ring_lo_ghz", "ring's lowest reachable f (GHz)"), ("f_test_hi_ghz", "test f, high (GHz)"),
          ("f_test_lo_ghz", "test f, low (GHz)"), ("power_div_mw", "divider power, 4 GHz (mW)"),
          ("power_obuf_mw", "buffer power, 4 GHz (mW)")]),
        ("win", "Window cell (bench win)",
         [("t_win_ps", "t_win (ps)"), ("t_lol_ps", "t_lol (ps)"),
          ("up_ps_at_0", "UP width at zero error, the pfd's own t_rst (ps)"),
          ("spu_ps_at_0", "injection width at zero error (ps)"),
          ("spu_ps_at_100", "injection width at 100 ps error (ps)"),
          ("spu_ps_at_m100", "injection width at -100 ps error (ps)"),
          ("spu_ps_at_200", "injection width at 200 ps error (ps)"),
          ("tcq_inw_ps", "INW after REF's falling edge (ps)"),
          ("power_win_uw", "cell power (uW)"),
          ("inw_en0", "INW with EN = 0 (V)"), ("outl_en0", "OUTL with EN = 0 (V)")]),
        ("drift", "Band held from -40 °C and 0.735 V to 125 °C and 0.665 V (bench drift)",
         [("drift_margin_pct", "least margin (%)"), ("drift_fail_n", "divide ratios out of reach")]),
        ("pfdcp", "Static phase error under seeded threshold mismatch (bench pfdcp)",
         [("seeds", "seeds"), ("seed_first", "first seed"), ("seed_last", "last seed"),
          ("sigma_1fin_mv", "delvtrand sigma of a 1-fin device (mV)"),
          ("ndiv", "worst N (largest balance, leakage in, no mismatch)"), ("band", "its band"),
          ("cpc", "its CPC"), ("vctrl_v", "its lock VCTRL (V)"),
          ("i_idle_na", "idle current onto VCTRL, no mismatch (nA)"),
          ("nominal_balance_ps", "main pump's balance, leakage in, no mismatch (ps)"),
          ("nominal_no_leak_ps", "the same less the idle current (ps)"),
          ("spe_mean_ps", "static phase error, mean (ps)"), ("spe_sigma_ps", "static phase error, sigma (ps)"),
          ("spe_3sigma_ps", "abs(mean) + 3 sigma (ps)"), ("spe_min_ps", "least seed (ps)"),
          ("spe_max_ps", "greatest seed (ps)"), ("gap_max_ps", "largest gap of the two pumps' balances (ps)")]),
        ("buffer", "CKOUT duty cycle at 4 GHz under seeded threshold mismatch (bench buffer)",
         [("seeds", "seeds"), ("band", "band"), ("vctrl_v", "VCTRL for 4 GHz, ideal netlist (V)"),
          ("duty_nominal_pct", "duty, no mismatch (%)"), ("duty_mean_pct", "duty, mean (%)"),
          ("duty_sigma_pct", "duty, sigma (%)"), ("duty_low_pct", "mean - 3 sigma (%)"),
          ("duty_high_pct", "mean + 3 sigma (%)"), ("duty_min_pct", "least seed (%)"),
          ("duty_max_pct", "greatest seed (%)"),
          ("f_untuned_min_ghz", "seeded ring at the ideal VCTRL, least (GHz)"),
          ("f_untuned_max_ghz", "seeded ring at the ideal VCTRL, greatest (GHz)")]),
        ("settle", "The loop at every corner (bench settle: settling run with the logic's RTL and the "
         "ring and divider fitted from this corner's measurement; whole transistor deck started in lock)",
         [("band", "band (band search's model, this corner; loaded into the logic)"), ("cpc", "CPC"),
          ("fpre_ghz", "band's f at V_PRE (GHz)"), ("kv_ghz_per_v", "K_V at V_PRE (GHz/V)"),
          ("kvbp_ghz_per_v", "K_VBP at V_PRE (GHz/V)"), ("dvbp_lo_v", "VBP window, low (V)"),
          ("dvbp_hi_v", "VBP window, high (V)"), ("fit_err_pct", "ring fit error (%)"),
          ("model_lock_us", "model's lock time, worst phase (us)"),
          ("phase_err_ps", "settling run: largest absolute phase error, the 32 cycles after the lock flag (ps)"),
          ("lock_us", "settling run: lock flag (us)"), ("cut_us", "settling run: injection cut (us)"),
          ("settle_tr_ns", "40 ps step: 2% settling, transistors (ns)"),
          ("settle_model_ns", "40 ps step: 2% settling, model (ns)"),
          ("settle_err_pct", "settling-time difference (%)"),
          ("overshoot_tr_pct", "overshoot, transistors (%)"), ("overshoot_model_pct", "overshoot, model (%)"),
          ("overshoot_err_pct", "overshoot difference (%)"),
          ("static_offset_ps", "settling run: static offset before the step (ps)"),
          ("vctrl_lock_v", "VCTRL at lock, settling run (V)"), ("ref_delay_ps", "whole deck: REF buffer delay (ps)"), ("start_f_err_pct", "whole deck: start frequency error (trimmed at N = 16, not at N = 8) (%)"),
          ("trim_passes", "whole deck: trim passes"),
          ("relaxed_check_ps", "whole deck: relaxed options, largest CKOUT or FB edge move over 2 ns (ps)"),
          ("relaxed_used", "whole deck: relaxed options used (offset and kick runs)"),
          ("tr_miscounts", "whole deck: FB periods not N ring periods"), ("tr_stops", "whole deck: ring stops"),
          ("tr_wrong_sign_30ps", "whole deck: wrong-sign cycles, +-30 ps"),
          ("tr_wrong_sign_1ns", "whole deck: wrong-sign cycles, +-1 ns with injection"),
          ("tr_wrong", "whole deck: all of the above"), ("tr_agree_pct", "model against +-30 ps difference (%)"),
          ("spur_dbc", "reference spur, run at rest (dBc)"), ("power_mw", "power, run at rest (mW)"),
          ("meas_cpu_min", "measurement CPU (min)"), ("settle_cpu_min", "settling run CPU (min)"),
          ("whole_deck_cpu_min", "whole-deck runs CPU (min)"),
          ("whole_deck_sim_ns", "whole-deck runs, simulated (ns)")]),
        ("model", "Sampled loop model on this corner's measured blocks (bench model)",
         [("fn_n8_mhz", "fN, N = 8 (MHz)"), ("zeta_n8", "zeta, N = 8"), ("fn_n16_mhz", "fN, N = 16 (MHz)"),
          ("zeta_n16", "zeta, N = 16"), ("fn_agree_n16_pct", "fN: step response against closed form, N = 16 (%)"),
          ("zeta_agree_n16_pct", "zeta: step response against closed form, N = 16 (%)"),
          ("fn_inj_n16_mhz", "fN injecting, N = 16 (MHz)"), ("zeta_inj_n16", "zeta injecting, N = 16"),
          ("limit_sum_inj_n16", "sampled-loop limit sum injecting, N = 16"),
          ("lock_fast_us", "lock, fast lock, N = 16, worst of 16 phases (us)"),
          ("lock_plain_us", "lock, no injection, N = 16 (us)"), ("unlocked_n", "N of 8..16 that fail (fast lock)"),
          ("unlocked_plain_n", "N of 8..16 that fail (no injection)"),
          ("jitter_ps", "rms jitter 10 kHz..100 MHz at 4 GHz, estimate (ps)"),
          ("jitter_ring_ps", "of it: ring (ps)"), ("jitter_pump_ps", "of it: pumps (ps)"),
          ("jitter_bias_ps", "of it: bias (ps)"), ("jitter_div_obuf_ps", "of it: divider and buffer (ps)"),
          ("analog_area_um2", "analog area estimate (um2)"),
          ("vfar_n16_v", "far end of the chosen band's usable V_CTRL range, N = 16 (V)"),
          ("ffar_n16_ghz", "ring there (GHz)"),
          ("lock_far_fast_us", "lock from the far end, fast lock, N = 16, worst of 16 phases (us)"),
          ("lock_far_plain_us", "lock from the far end, no injection, N = 16 (us)"),
          ("relock_fast_us", "re-lock, lol flag to lock flag, fast lock, N = 16, worst REF phase jump (us)"),
          ("relock_plain_us", "re-lock, no injection, N = 16 (us)"),
          ("supply_push_pct", "ring pushing by a 10 mV VDD step in the loop's configuration, peak (%)"),
          ("supply_push_settled_pct", "ring pushing, settled (%)"),
          ("supply_step_ps", "peak phase error at the PFD after the 10 mV step (ps)")]),
        ("loop", "Whole transistor loop and the logic's RTL from a preset start (bench loop)",
         [("band", "band (band search's model, this corner; loaded into the logic)"),
          ("cpc", "CPC, the logic's"), ("cpc_model", "CPC, band search's model"),
          ("model_lock_us", "model's lock time, worst phase (us)"),
          ("preset_err_mv", "VCTRL less V_PRE at PRESET's release (mV)"),
          ("cycle_cap", "REF cycles at most (the lock flag's cap and eight more)"),
          ("held_cycles", "REF cycles judged past the lock flag (8 wanted)"),
          ("phase_err_ps", "largest absolute phase error, last 32 cycles (ps)"),
          ("phase_err_unheld_ps", "the same, run ended short of eight cycles past the flag (ps)"),
          ("lock_us", "lock flag after PFD enable (us)"), ("cut_us", "injection cut after PFD enable (us)"),
          ("f_out_ghz", "CKOUT frequency, last 32 cycles (GHz)"), ("vctrl_final_v", "VCTRL, last 32 cycles (V)"),
          ("power_mw", "power, N = 16, last 32 cycles (mW)"),
          ("power_unheld_mw", "the same, run ended short of eight cycles past the flag (mW)"),
          ("spur_dbc", "reference spur, N = 16 (dBc)"),
          ("ran_us", "simulated (us)"), ("sim_seconds", "ngspice wall time (s)"),
          ("cpu_min_per_us", "ngspice CPU time per simulated us (min)")]),
    ]:
        data = runs(root, bench)
        if data:
            cols_data = data
            out.append(table(title, rows, list(data), NOTES.get(bench, "")))
            if bench == "model":
                out.append(fast_lock_gain(data))
    # bench times: each command bench prints its own CPU, wall and simulated time
    times = []
    for bench in TIMED:
        for run, figs in runs(root, bench).items():
            if "bench_cpu_s" in figs:
                times.append((bench, run, figs["bench_cpu_s"], figs.get("bench_wall_s"),
                              figs.get("bench_sim_ns"), figs.get("whole_deck_sim_ns"),
                              figs.get("bench_tran_iter")))
    if times:
        def opt(x, fmt):
            return "-" if x is None else fmt % x
        out += ["### Bench times", "",
                "CPU time (ngspice and the script), wall time, transient time simulated (all runs, and "
                "of them the whole transistor deck's) and transient Newton iterations of each command "
                "bench run, as the bench printed them; the deck bench win is not timed by itself. "
                "Total CPU: %.1f min." % (sum(t[2] for t in times) / 60), "",
                "| bench | run | CPU (min) | wall (min) | simulated (ns) | whole deck (ns) | Newton iterations |",
                "|---|---|---|---|---|---|---|"]
        out += ["| %s | %s | %.1f | %s | %s | %s | %s |" % (b, r, c / 60, opt(w and w / 60, "%.1f"),
                                                          opt(sn, "%.0f"), opt(wn, "%.0f"), opt(it, "%.0f"))
                for b, r, c, w, sn, wn, it in times]
        out.append("")
    out += wire_table()
    out += faults_table(root)
    with open(os.path.join(DOC, "datasheet.md"), "w") as fh:
        fh.write("\n".join(out))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Flow bench: godwit_ctrl through the asap7 flow (flow/run.sh), judged on the routed design: setup
and hold slack at the slow and fast library corners (flow/sta.tcl on 6_final.odb and its extracted
parasitics), the detailed router's violations plus the markers of the flow's DRC deck, core area;
and the routed power estimate at the typical library corner (flow/power.tcl), with no row."""
import collections
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import bench_time  # noqa: E402

STAGE = os.path.join("asap7", "godwit_ctrl", "base")


def fail(msg):
    print("flow bench error: " + msg, file=sys.stderr)
    sys.exit(1)


def read(path, what):
    if not os.path.isfile(path):
        fail("no %s (%s)" % (what, path))
    with open(path) as f:
        return f.read()


def metric(path, key):
    try:
        data = json.loads(read(path, "metrics"))
    except ValueError as e:
        fail("%s unreadable: %s" % (path, e))
    if key not in data:
        fail("%s has no %s" % (path, key))
    return float(data[key])


def report_figures(path, what, keys):
    """The "key = number" lines of one of the flow's own reports; each must be there."""
    text = read(path, what)
    name = os.path.basename(path)
    figs = {}
    for key in keys:
        m = re.search(r"^%s = (\S+)$" % key, text, re.M)
        if not m:
            fail("%s: no line %s" % (name, key))
        try:
            figs[key] = float(m.group(1))
        except ValueError:
            fail("%s: %s = %s is not a number" % (name, key, m.group(1)))
    return figs


def sta(reports, corner):
    """Figures of flow/sta.tcl's report at one corner."""
    return report_figures(os.path.join(reports, "6_sta_%s.rpt" % corner), "routed timing at " + corner,
                          ("setup_slack_ps", "hold_slack_ps", "check_setup_clean",
                           "max_slew_violations", "max_cap_violations"))


POWER = ("logic_power_uw", "logic_power_internal_uw", "logic_power_switching_uw",
         "logic_power_leakage_uw", "logic_power_ref_mhz", "logic_power_fb_mhz",
         "logic_power_input_activity")


def power(reports):
    """Figures of flow/power.tcl's report."""
    return report_figures(os.path.join(reports, "6_power.rpt"), "routed power estimate", POWER)


def rule_names(root):
    """A rule's name is its description's head; some categories carry it twice in the name instead."""
    names = {}
    for cat in root.iter("category"):
        text = (cat.findtext("description") or cat.findtext("name") or "").strip("' ")
        rule = text.split(" : ")[0].strip()
        half = len(rule) // 2
        names[cat.findtext("name")] = rule[:half] if rule[:half] * 2 == rule else rule
    return names


def drc_markers(path):
    """Markers of the flow's KLayout deck, by rule."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        fail("DRC report unreadable: %s (%s)" % (path, e))
    if root.find("categories") is None:
        fail("DRC report has no rules (%s)" % path)
    names = rule_names(root)
    rules, places = collections.Counter(), collections.defaultdict(collections.Counter)
    for item in root.iter("item"):
        cat = item.findtext("category") or ""
        rule = names.get(cat[1:-1] if cat[:1] == cat[-1:] == "'" else cat) or "(unnamed)"
        rules[rule] += 1
        places[rule][(item.findtext("cell") or "?").split(":")[0]] += 1
    return rules, places


def main():
    t0 = time.time()
    work = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build"))
    out = os.path.join(work, "flow")
    log = os.path.join(work, "flow_run.log")
    print("note: flow/run.sh %s (log %s)" % (out, log), flush=True)
    with open(log, "w") as f:
        rc = subprocess.call([os.path.join(ROOT, "flow", "run.sh"), out], stdout=f,
                             stderr=subprocess.STDOUT, cwd=ROOT)
    if rc != 0:
        with open(log) as f:
            print("".join(f.readlines()[-40:]), file=sys.stderr)
        fail("flow/run.sh exited %d (see %s)" % (rc, log))

    logs, reports, results = (os.path.join(out, d, STAGE) for d in ("logs", "reports", "results"))
    corners = {c: sta(reports, c) for c in ("slow", "fast")}
    for c, figs in corners.items():
        if figs["check_setup_clean"] != 1:
            fail("check_setup at %s is not clean: unconstrained or unclocked paths (see %s)"
                 % (c, os.path.join(logs, "6_sta_%s.log" % c)))

    route = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    rules, places = drc_markers(os.path.join(reports, "6_drc.lyrdb"))
    pw = power(reports)
    final = os.path.join(logs, "6_report.json")
    core = metric(final, "finish__design__core__area")
    # placed cells but taps (fill is not counted in the stdcell figure)
    cells = (metric(final, "finish__design__instance__count__stdcell")
             - metric(final, "finish__design__instance__count__class:tap_cell"))
    flops = metric(final, "finish__design__instance__count__class:sequential_cell")
    util = metric(final, "finish__design__instance__utilization")
    m = re.search(r"^\s*(\d+)\s+[\d.]+\s+cells$",
                  read(os.path.join(reports, "synth_stat.txt"), "synthesis statistics"), re.M)
    if not m:
        fail("synth_stat.txt: no cell count")

    for rule, n in sorted(rules.items()):
        print("drc marker %s: %d (%s)" % (rule, n, ", ".join(
            "%d in %s" % (k, cell) for cell, k in sorted(places[rule].items()))))
    for c, figs in corners.items():
        print("%s corner: setup %.2f ps, hold %.2f ps" % (c, figs["setup_slack_ps"],
                                                          figs["hold_slack_ps"]))
    print("note: logic power at the typical library (TT, 0.70 V, 25 C), REF %.0f MHz, FB %.0f MHz "
          "(locked), every data input at activity %g (transitions a cycle, duty 0.5; a stated "
          "default, not simulated), routed parasitics: %.1f uW" % (
              pw["logic_power_ref_mhz"], pw["logic_power_fb_mhz"],
              pw["logic_power_input_activity"], pw["logic_power_uw"]))
    bench_time.print_figures({
        "setup_slack_ps": min(f["setup_slack_ps"] for f in corners.values()),
        "hold_slack_ps": min(f["hold_slack_ps"] for f in corners.values()),
        "drc_violations": route + sum(rules.values()),
        "core_area_um2": core,
        "setup_slack_slow_ps": corners["slow"]["setup_slack_ps"],
        "setup_slack_fast_ps": corners["fast"]["setup_slack_ps"],
        "hold_slack_slow_ps": corners["slow"]["hold_slack_ps"],
        "hold_slack_fast_ps": corners["fast"]["hold_slack_ps"],
        "route_violations": route,
        "drc_markers": sum(rules.values()),
        "max_slew_violations": max(f["max_slew_violations"] for f in corners.values()),
        "max_cap_violations": max(f["max_cap_violations"] for f in corners.values()),
        "synth_cells": float(m.group(1)),
        "cells": cells,
        "flops": flops,
        "utilisation_pct": 100 * util,
        **pw,
    }, fail)
    t = os.times()
    print("bench_cpu_s = %.0f" % (t.user + t.system + t.children_user + t.children_system))
    print("bench_wall_s = %.0f" % (time.time() - t0))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Logic bench: godwit_ctrl on Icarus through cocotb, its loop closed around the model's plant at
tt, ss and ff and at the crossings' plants (model/plant); the cases are in bench/logic_tests.py."""
import glob
import os
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")
sys.path[:0] = [BENCH, ROOT]          # the runner hands sys.path to the simulator's Python

# Plants at the crossings of supply (0.665, 0.735 V) and temperature (-40, 125 C) that the corner
# plants tt, ss (125 C, 0.665 V) and ff (-40 C, 0.735 V) leave out, each with its process's
# passives, and ss_cold with 0.3 fF on every local net (the design review, L1)
# (model/plant/NAME.json): start-up at every N, the figure crossing_failures (row
# startup_crossings), apart from failures
CROSSINGS = ("tt_cold_lv", "tt_cold_hv", "tt_hot_lv", "tt_hot_hv", "ss_cold", "ss_cold_hv",
             "ss_hot_hv", "ff_cold_lv", "ff_hot_lv", "ff_hot_hv", "ss_cold_w2")
CROSS_CASES = 9 * len(CROSSINGS)
CASES = 27 + 10           # startup_lock at 3 plants x 9 N, and ten single cases


def fail(msg):
    print("logic bench error: " + msg, file=sys.stderr)
    print("failures = %d" % CASES)
    print("crossing_failures = %d" % CROSS_CASES)
    print("0 passed, %d failed" % (CASES + CROSS_CASES))
    sys.exit(1)


def startup(path, case, prefix="startup"):
    """Start-up times of the case's runs, REF cycles from the CTRL.EN write."""
    if not os.path.exists(path):
        print("note: no start-up times (no %s case reached lock)" % case)
        return
    rows = [line.split() for line in open(path) if line.strip()]
    for name, col in (("release", 2), ("pfd_en", 3), ("lock", 4)):
        ks = [int(r[col]) for r in rows]
        print("%s_%s_cycles_min = %d" % (prefix, name, min(ks)))
        print("%s_%s_cycles_max = %d" % (prefix, name, max(ks)))
    print("note: start-up from the CTRL.EN write, REF cycles (PRESET release / PFD_EN / LOCK), "
          "%d %s cases: %s" % (len(rows), case, "; ".join(
              "%s N = %s: %s / %s / %s" % tuple(r) for r in rows)))


def main():
    start = time.time()
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")), "sim")
    os.makedirs(work, exist_ok=True)
    try:
        from cocotb_tools.runner import get_runner
        import cocotb
    except ImportError as e:
        fail("cocotb not installed (%s)" % e)
    print("note: cocotb %s, Icarus Verilog" % cocotb.__version__)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        fail("no RTL under rtl/")
    runner = get_runner("icarus")
    results = os.path.join(work, "results.xml")
    times = os.path.join(work, "startup_times.txt")
    times_x = os.path.join(work, "startup_times_crossings.txt")
    for f in (results, times, times_x):
        if os.path.exists(f):
            os.remove(f)
    try:
        runner.build(sources=sources, includes=[os.path.join(ROOT, "rtl")],
                     hdl_toplevel="godwit_ctrl", build_dir=work, timescale=("1ps", "1ps"),
                     always=True, log_file=os.path.join(work, "build.log"))
        runner.test(hdl_toplevel="godwit_ctrl", test_module="logic_tests", build_dir=work,
                    test_dir=work, results_xml=results,
                    log_file=os.path.join(work, "sim.log"))
    except Exception as e:      # build or simulator failure
        if not os.path.exists(results):
            fail("simulation did not run: %s (see %s)" % (e, work))
    if not os.path.exists(results):
        fail("no results from the simulation (%s)" % work)
    try:
        tree = ET.parse(results)
    except ET.ParseError as e:
        fail("results unreadable: %s" % e)
    passed, failed, xpassed, xfailed = [], [], [], []
    for tc in tree.iter("testcase"):
        name = tc.get("name")
        bad = any(tc.find(x) is not None for x in ("failure", "error", "skipped"))  # skipped: not run
        cross = name.startswith("startup_crossing")
        ((xfailed if cross else failed) if bad else (xpassed if cross else passed)).append(name)
    missing = CASES - len(passed) - len(failed)
    xmissing = CROSS_CASES - len(xpassed) - len(xfailed)
    for name in passed + xpassed:
        print("pass %s" % name)
    for name in failed + xfailed:
        print("FAIL %s" % name)
    if missing > 0:
        print("FAIL %d cases did not run" % missing)
    if xmissing > 0:
        print("FAIL %d crossing cases did not run" % xmissing)
    nfail = len(failed) + max(missing, 0)
    xfail = len(xfailed) + max(xmissing, 0)
    print("failures = %d" % nfail)
    print("crossing_failures = %d" % xfail)
    print("%d passed, %d failed (crossings: %d passed, %d failed)"
          % (len(passed), nfail, len(xpassed), xfail))
    startup(times, "startup_lock")
    startup(times_x, "startup_crossing", "crossing_startup")
    t = os.times()
    print("bench_cpu_s = %.0f" % (t.user + t.system + t.children_user + t.children_system))
    print("bench_wall_s = %.0f" % (time.time() - start))
    if missing or xmissing:
        print("logic bench error: %d cases ran, %d expected (the simulation stopped?)"
              % (len(passed) + len(failed) + len(xpassed) + len(xfailed), CASES + CROSS_CASES),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

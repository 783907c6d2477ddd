#!/usr/bin/env python3
"""Logic bench: godwit_ctrl on Icarus through cocotb, its loop closed around the model's plant at
tt, ss and ff (model/plant); the cases are in bench/logic_tests.py."""
import glob
import os
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench")
sys.path[:0] = [BENCH, ROOT]          # the runner hands sys.path to the simulator's Python

CASES = 27 + 10           # startup_lock at 3 plants x 9 N, and ten single cases


def fail(msg):
    print("logic bench error: " + msg, file=sys.stderr)
    print("failures = %d" % CASES)
    print("0 passed, %d failed" % CASES)
    sys.exit(1)


def startup(path):
    """Start-up times of the startup_lock cases, REF cycles from the CTRL.EN write."""
    if not os.path.exists(path):
        print("note: no start-up times (no startup_lock case reached lock)")
        return
    rows = [line.split() for line in open(path) if line.strip()]
    for name, col in (("release", 2), ("pfd_en", 3), ("lock", 4)):
        ks = [int(r[col]) for r in rows]
        print("startup_%s_cycles_min = %d" % (name, min(ks)))
        print("startup_%s_cycles_max = %d" % (name, max(ks)))
    print("note: start-up from the CTRL.EN write, REF cycles (PRESET release / PFD_EN / LOCK), "
          "%d startup_lock cases: %s" % (len(rows), "; ".join(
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
    for f in (results, times):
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
    passed, failed = [], []
    for tc in tree.iter("testcase"):
        name = tc.get("name")
        bad = any(tc.find(x) is not None for x in ("failure", "error", "skipped"))  # skipped: not run
        (failed if bad else passed).append(name)
    missing = CASES - len(passed) - len(failed)
    for name in passed:
        print("pass %s" % name)
    for name in failed:
        print("FAIL %s" % name)
    if missing > 0:
        print("FAIL %d cases did not run" % missing)
    nfail = len(failed) + max(missing, 0)
    print("failures = %d" % nfail)
    print("%d passed, %d failed" % (len(passed), nfail))
    startup(times)
    t = os.times()
    print("bench_cpu_s = %.0f" % (t.user + t.system + t.children_user + t.children_system))
    print("bench_wall_s = %.0f" % (time.time() - start))
    if missing:
        print("logic bench error: %d cases ran, %d expected (the simulation stopped?)"
              % (len(passed) + len(failed), CASES), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

"""The figures a command bench prints last, and its CPU, wall and simulated time (the datasheet's
Bench times)."""
import math
import os
import time

import ngrun


def print_bench_time(t0, sim_s=0.0, iters=0):
    """bench_cpu_s (this process and its ngspice children), bench_wall_s since t0, and the
    transient time simulated (bench_sim_ns) with its Newton iterations (bench_tran_iter): the runs
    made through ngrun plus sim_s and iters of runs made otherwise."""
    t = os.times()
    print("bench_cpu_s = %.0f" % (t.user + t.system + t.children_user + t.children_system))
    print("bench_wall_s = %.0f" % (time.time() - t0))
    print("bench_sim_ns = %.1f" % ((ngrun.SIM[0] + sim_s) * 1e9))
    print("bench_tran_iter = %d" % (ngrun.ITER[0] + iters))


def print_figures(figs, fail):
    """Each figure as `name = value`; fail(message) on the first that is not finite."""
    for k, val in figs.items():
        if not math.isfinite(val):
            fail("%s is not finite" % k)
        print("%s = %.6g" % (k, val))

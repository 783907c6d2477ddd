"""The CPU, wall and simulated time a command bench prints as its last figures (the datasheet's
Bench times)."""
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

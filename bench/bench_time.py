"""The CPU and wall time a command bench prints as its last figures (the datasheet's Bench times)."""
import os
import time


def print_bench_time(t0):
    """bench_cpu_s (this process and its ngspice children) and bench_wall_s since t0."""
    t = os.times()
    print("bench_cpu_s = %.0f" % (t.user + t.system + t.children_user + t.children_system))
    print("bench_wall_s = %.0f" % (time.time() - t0))

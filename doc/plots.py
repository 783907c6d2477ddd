#!/usr/bin/env python3
"""Datasheet plots from bench runs (needs matplotlib).

    python3 doc/plots.py RING_RUN_DIR LOOP_RUN_DIR "RUN NAME"

RING_RUN_DIR holds tuning.csv of a ring bench run (band, vctrl, f_ghz), LOOP_RUN_DIR holds
lock_cycles.csv of a loop bench run at N = 16 (t_us, phase_err_ps, vctrl_v). Writes
doc/tuning_tt.png and doc/lock_n16_tt.png; each plot's title names the run it came from.
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = os.path.dirname(os.path.abspath(__file__))


def read(path):
    with open(path) as fh:
        return list(csv.DictReader(row for row in fh if not row.startswith("#")))


def tuning(run_dir, name):
    rows = read(os.path.join(run_dir, "tuning.csv"))
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(r["band"]) for r in rows}):
        pts = sorted((float(r["vctrl"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == band)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", label="band %d" % band)
    ax.axhspan(2.0, 4.0, color="0.9", zorder=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("Tuning curves, 8 bands (%s)" % name, fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "tuning_tt.png"))


def lock(run_dir, name):
    rows = read(os.path.join(run_dir, "lock_cycles.csv"))
    t = [float(r["t_us"]) for r in rows]
    err = [float(r["phase_err_ps"]) for r in rows]
    vc = [float(r["vctrl_v"]) for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(t, vc, marker=".", ms=3)
    a1.set_ylabel("VCTRL at REF edges (V)")
    a1.grid(alpha=0.3)
    a2.plot(t, err, marker=".", ms=3)
    a2.axhspan(-50, 50, color="0.9", zorder=0)
    a2.set_ylabel("phase error FB - REF (ps)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    a1.set_title("Lock transient, N = 16, fast lock on (%s)" % name, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "lock_n16_tt.png"))


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    tuning(sys.argv[1], sys.argv[3])
    lock(sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from bench runs (needs matplotlib).

    python3 doc/plots.py RING_SPEC_DIR LOOP_RUN_DIR "RUN NAME"

RING_SPEC_DIR holds one folder a corner, each with tuning.csv of a ring bench run (band, vctrl,
f_ghz); LOOP_RUN_DIR holds lock_cycles.csv of a loop bench run at N = 16 (t_us, phase_err_ps,
vctrl_v). Writes doc/tuning.png (a panel a corner) and doc/lock_n16_tt.png; each plot's title
names the run it came from.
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


def tuning(spec_dir, name):
    corners = [c for c in ("tt", "ss", "ss_cold", "ff")
               if os.path.exists(os.path.join(spec_dir, c, "tuning.csv"))]
    if not corners:
        sys.exit("plots: no tuning.csv under %s" % spec_dir)
    fig, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners), 3.4), dpi=100,
                             sharey=True, squeeze=False)
    for ax, corner in zip(axes[0], corners):
        rows = read(os.path.join(spec_dir, corner, "tuning.csv"))
        for band in sorted({int(r["band"]) for r in rows}):
            pts = sorted((float(r["vctrl"]), float(r["f_ghz"])) for r in rows
                         if int(r["band"]) == band)
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", label="band %d" % band)
        ax.axhspan(2.0, 4.0, color="0.9", zorder=0)
        ax.set_xlabel("VCTRL (V)")
        ax.set_title(corner, fontsize=8)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][-1].legend(fontsize=6, ncol=2)
    fig.suptitle("Tuning curves, 8 bands (%s)" % name, fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, "tuning.png"))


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

#!/usr/bin/env python3
"""Crossings of the specification's ranges that the four corners leave out: each block's shortest bench once a setting.

    python3 doc/crossings.py plan                      bench, setting and signoff sim's arguments, one run a line
    python3 doc/crossings.py run JOBS OUT              every run, at most JOBS ngspice processes at once, into OUT/BENCH.SETTING
    python3 doc/crossings.py write OUT "RUN NAME"      doc/crossings.md from the runs in OUT

`run` writes each run's output to OUT/BENCH.SETTING.log and its exit status, CPU and wall time to
OUT/runs.tsv; it exits non-zero when any run did (a row missed or a run failed). The status of each
row is signoff's own line ("row NAME, STATUS: ..."); the figure is its spec/values.csv.
"""
import csv
import glob
import os
import re
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wire_load  # noqa: E402  the limits as the wire-load document writes them

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/godwit.toml"

# One bench a block: the shortest that judges the block's rows.
BENCHES = [
    ("model", "the loop as a whole",
     "the sampled model on this setting's measured blocks: fN, ζ, lock times, every N, jitter, supply step"),
    ("div", "divider", "every N at the ring's reachable extremes ×1.1 and ÷1.1, through obuf"),
    ("ring", "ring and bias",
     "tuning curves, reach from V_PRE, band cover and margin, the kick on VBP; drift judges only "
     "band_drift and sets its own temperature and supply, so it covers no tuning row"),
    ("pump", "PFD and pumps", "each pump's balance point behind the PFD, the replica loops' phase margins"),
    ("win", "window cell", "t_win and t_lol"),
]
# Left out, with the reason.
SKIPPED = {
    "drift": "its row's band is chosen at both temperature and supply extremes inside the bench, which "
             "overrides the setting's temperature and supply; the ring bench covers ring and bias",
    "pfdcp": "a mismatch bench (30 seeds); its block is covered by pump",
    "buffer": "a mismatch bench (30 seeds); obuf is covered by div",
    "loop": "the whole transistor loop, judged at tt only",
    "settle": "the whole transistor deck at every corner; the loop as a whole is covered by model",
    "logic": "a digital simulation with no corners",
    "flow": "the logic's layout flow, timed at the kit's own slow and fast library corners",
}
OUT_LINES = 12     # last lines of a failed run's logs in the document


def config():
    with open(os.path.join(ROOT, CONFIG), "rb") as fh:
        top = tomllib.load(fh)
    with open(os.path.join(ROOT, top["include"]), "rb") as fh:
        lim = tomllib.load(fh)
    corners = {c["name"]: c for c in lim["corner"]}
    rows = lim.get("spec", []) + top.get("spec", [])
    benches = [b["name"] for b in top.get("bench", [])]
    named = [b for b, _, _ in BENCHES] + list(SKIPPED)
    if sorted(named) != sorted(benches):
        raise SystemExit("crossings: benches in %s %s, here %s: every bench is run or left out with a reason"
                         % (CONFIG, sorted(benches), sorted(named)))
    return corners, rows


def settings(corners):
    """[(setting, corner, {name: value}, what it crosses)], the ranges' ends taken from the corners."""
    vdd = [c["vdd"] for c in corners.values()]
    temp = [c["temp"] for c in corners.values()]
    scale = [c["params"]["rscale"] for c in corners.values()]
    out = [
        ("ss_cold_hv", "ss", {"temp": min(temp), "vdd": max(vdd)},
         "slow process, cold, at the high supply (ss_cold holds the low supply)"),
        ("ff_hot_lv", "ff", {"temp": max(temp), "vdd": min(vdd)}, "fast process, hot, at the low supply"),
        ("ss_small_rc", "ss", {"rscale": min(scale), "cscale": min(scale)},
         "slow transistors with small passives (ss holds large ones)"),
        ("ff_large_rc", "ff", {"rscale": max(scale), "cscale": max(scale)},
         "fast transistors with large passives (ff holds small ones)"),
    ]
    for name, base, at, _ in out:
        got = conditions(corners[base], at)
        for c in corners.values():
            if got == conditions(c, {}):
                raise SystemExit("crossings: setting %s is the corner %s" % (name, c["name"]))
    return out


def conditions(corner, at):
    """(process, temp, vdd, rscale, cscale) of a corner with some of them changed."""
    p = corner["params"]
    return (corner["process"], at.get("temp", corner["temp"]), at.get("vdd", corner["vdd"]),
            at.get("rscale", p["rscale"]), at.get("cscale", p["cscale"]))


def plan():
    corners, _ = config()
    runs = []
    for bench, _, _ in BENCHES:
        for setting, base, at, _ in settings(corners):
            args = ["--corner", base]
            for name, value in at.items():
                args += ["--at", "%s=%g" % (name, value)]
            runs.append((bench, setting, args))
    return runs


def command(bench, setting, args, out):
    return ["signoff", "sim", CONFIG, bench] + args + ["--out", os.path.join(out, "%s.%s" % (bench, setting))]


def weight(bench):
    """ngspice processes a run keeps busy: the ring bench runs NPAR at once (bench/ring.py)."""
    if bench != "ring":
        return 1
    m = re.search(r"(?m)^NPAR = (\d+)", open(os.path.join(ROOT, "bench", "ring.py")).read())
    if not m:
        raise SystemExit("crossings: no 'NPAR = n' in bench/ring.py")
    return int(m.group(1))


def run(jobs, out):
    """Every run of the plan, longest benches first, at most jobs ngspice processes at once
    (a run heavier than jobs runs alone)."""
    jobs = int(jobs)
    os.makedirs(out, exist_ok=True)
    todo, running, done = plan(), {}, []
    try:
        while todo or running:
            busy = sum(weight(b) for b, _, _, _ in running.values())
            for item in list(todo):
                if busy + weight(item[0]) <= jobs or not running:
                    bench, setting, args = item
                    cmd = command(bench, setting, args, out)
                    log = os.path.join(out, "%s.%s.log" % (bench, setting))
                    fa = [(os.POSIX_SPAWN_OPEN, 1, log, os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644),
                          (os.POSIX_SPAWN_DUP2, 1, 2)]
                    pid = os.posix_spawnp(cmd[0], cmd, dict(os.environ), file_actions=fa)
                    running[pid] = (bench, setting, time.time(), " ".join(cmd))
                    print("start %s %s: %s" % (bench, setting, " ".join(cmd)), flush=True)
                    todo.remove(item)
                    busy += weight(bench)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            bench, setting, t0, cmd = running.pop(pid)
            code = os.waitstatus_to_exitcode(status)
            done.append((bench, setting, code, time.time() - t0, usage.ru_utime + usage.ru_stime, t0, time.time()))
            print("%s %s: exit %d, %.1f CPU-min, %.1f min" % (bench, setting, code, done[-1][4] / 60,
                                                            done[-1][3] / 60), flush=True)
    except KeyboardInterrupt:
        for pid in running:
            os.kill(pid, 15)
        raise
    with open(os.path.join(out, "runs.tsv"), "w") as fh:
        fh.write("bench\tsetting\texit\twall_s\tcpu_s\tstart\tend\n")
        for d in done:
            fh.write("%s\t%s\t%d\t%.1f\t%.1f\t%.0f\t%.0f\n" % d)
    return 1 if any(d[2] for d in done) else 0


def limit(row):
    return wire_load.limit(row, none="no limit")


def tail(path, n=OUT_LINES):
    """The last n lines that are not blank, with the project's root taken out of paths."""
    with open(path, errors="replace") as fh:
        lines = [line.rstrip("\n").replace(ROOT + os.sep, "") for line in fh]
    return [line for line in lines if line.strip()][-n:]


def outcome(out, bench, setting, rows):
    """What one run left: its signoff statuses, figures, and the logs' last lines if it failed."""
    folder = os.path.join(out, "%s.%s" % (bench, setting))
    log = folder + ".log"
    res = {"rows": [], "failed": "", "lines": []}
    if not os.path.exists(log):
        res["failed"] = "not run (no %s)" % os.path.relpath(log, ROOT)
        return res
    text = open(log, errors="replace").read()
    status = dict(re.findall(r"(?m)^row (\S+), ([^:]+):", text))
    figures = {}
    values = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(values):
        with open(values) as fh:
            figures = {r["row"]: r["value"] for r in csv.DictReader(fh)}
    for row in rows:
        res["rows"].append((row, figures.get(row["name"], ""), status.get(row["name"], "no status: signoff judged no row")))
    fault = re.findall(r"(?m)^SIGNOFF ERROR: (.*)$", text)
    fault += re.findall(r"(?m)^%s \S+(?: \S+=\S+)*: ((?:\d+ of \d+ runs failed: )?.*; see .*)$" % bench, text)
    if fault or not os.path.exists(values) or any(s == "not measured" or s.startswith("no status")
                                                  for _, _, s in res["rows"]):
        res["failed"] = (fault[0] if fault else "rows without figures").replace(ROOT + os.sep, "")
        cmdlogs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "command.log")))
        if not cmdlogs:
            # signoff's own lines; its row lines repeat the fault
            lines = [line for line in tail(log, 10 * OUT_LINES) if not line.startswith("row ")]
            res["lines"].append(("signoff sim's output (%s)" % show(log), lines[-OUT_LINES:]))
        for cmdlog in cmdlogs:
            lines = tail(cmdlog)
            res["lines"].append(("the bench's command.log (%s)" % show(cmdlog), lines))
            # the simulator's log that the bench's error names
            for named in dict.fromkeys(re.findall(r"\(see (\S+\.log)\)", "\n".join(lines))):
                named = os.path.join(ROOT, named)
                if os.path.exists(named):
                    res["lines"].append(("the log it names (%s)" % show(named), tail(named)))
    return res


def show(path):
    return os.path.relpath(path, ROOT)


def write(out, run_name):
    corners, rows = config()
    sets = settings(corners)
    times = {}
    tsv = os.path.join(out, "runs.tsv")
    if os.path.exists(tsv):
        with open(tsv) as fh:
            for r in csv.DictReader(fh, delimiter="\t"):
                times[(r["bench"], r["setting"])] = r
    res = {}
    for bench, setting, _ in plan():
        mine = [r for r in rows if r["figure"].split(".")[0] == bench]
        res[(bench, setting)] = outcome(out, bench, setting, mine)

    o = ["# Godwit-clock: the crossings of the specification's ranges", "",
         "Generated by doc/crossings.py (`make crossings`); do not edit. Runs: %s. Written %s from "
         "the runs' folders." % (run_name, time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())), "",
         "The four corners pair slow process with the low supply and large passives, and fast process "
         "with the high supply and small passives. The settings below are the crossings of the "
         "specification's ranges (0.7 V ±5 %%, -40..125 °C, passives ±20 %%) that the corners leave out. "
         "Each block's shortest bench ran once at each setting, through `signoff sim %s BENCH "
         "--corner C --at NAME=VALUE ... --out build/crossings/BENCH.SETTING`; the status of each row "
         "is signoff's own. These runs are not part of the sign-off run, which judges the four corners." % CONFIG, "",
         "## Settings", "",
         "| setting | corner | process | temp (°C) | vdd (V) | rscale | cscale | what it crosses |",
         "|---|---|---|---|---|---|---|---|"]
    for setting, base, at, what in sets:
        p, t, v, rs, cs = conditions(corners[base], at)
        o.append("| %s | %s, with %s | %s | %g | %g | %g | %g | %s |"
                 % (setting, base, " ".join("%s=%g" % kv for kv in at.items()), p, t, v, rs, cs, what))
    o += ["", "## Benches", "",
          "| bench | block | rows | what it runs |", "|---|---|---|---|"]
    for bench, block, why in BENCHES:
        names = ", ".join(r["name"] for r in rows if r["figure"].split(".")[0] == bench)
        o.append("| %s | %s | %s | %s |" % (bench, block, names, why))
    o += ["", "Left out:", ""]
    o += ["- %s: %s." % kv for kv in SKIPPED.items()]

    o += ["", "## Summary", "",
          "Each cell: met (every row), missed (the rows, figure against limit; stretch rows marked) or "
          "failed (the run left rows without figures; its last lines are under Runs that failed).", "",
          "| setting | " + " | ".join(b for b, _, _ in BENCHES) + " |",
          "|---|" + "---|" * len(BENCHES)]
    missed_all = []
    for setting, _, _, _ in sets:
        cells = []
        for bench, _, _ in BENCHES:
            r = res[(bench, setting)]
            miss = [(row, fig) for row, fig, s in r["rows"] if s.startswith("missed")]
            missed_all += [(setting, bench, row, fig) for row, fig in miss]
            words = []
            if r["failed"]:
                words.append("failed")
            if miss:
                words.append("missed " + ", ".join("%s%s %s (%s)" % (row["name"], " (stretch)" * bool(row.get("stretch")),
                                                                    "%.4g" % float(fig), limit(row)) for row, fig in miss))
            if not words:
                words.append("met")
            cells.append("; ".join(words))
        o.append("| %s | %s |" % (setting, " | ".join(cells)))

    o += ["", "## Rows", "", "| setting | bench | row | figure | limit | signoff's status |",
          "|---|---|---|---|---|---|"]
    for setting, _, _, _ in sets:
        for bench, _, _ in BENCHES:
            for row, fig, s in res[(bench, setting)]["rows"]:
                o.append("| %s | %s | %s%s | %s | %s | %s |"
                         % (setting, bench, row["name"], " (stretch)" * bool(row.get("stretch")),
                            "%.5g" % float(fig) if fig not in ("", "nan") else "-", limit(row), s))

    o += ["", "## Runs that failed", ""]
    failed = [(k, r) for k, r in res.items() if r["failed"]]
    if not failed:
        o.append("None.")
    for (bench, setting), r in failed:
        args = dict((b, a) for b, s, a in [(b, s, a) for b, s, a in plan()] if s == setting)[bench]
        t = times.get((bench, setting))
        o += ["### %s at %s" % (bench, setting), "",
              "`%s`%s. signoff: %s" % (" ".join(command(bench, setting, args, "build/crossings")),
                                       ", exit %s" % t["exit"] if t else "", r["failed"]), ""]
        for what, lines in r["lines"]:
            o += ["Last lines of %s:" % what, "", "```"] + lines + ["```", ""]

    o += ["", "## Run times", "",
          "CPU time of each run (signoff sim and every process under it, from the operating system) "
          "and its wall time, with up to JOBS ngspice processes at once (the ring bench runs two).", "",
          "| bench | setting | exit | CPU (min) | wall (min) |", "|---|---|---|---|---|"]
    cpu = 0.0
    for bench, setting, _ in plan():
        t = times.get((bench, setting))
        if t:
            cpu += float(t["cpu_s"])
            o.append("| %s | %s | %s | %.1f | %.1f |" % (bench, setting, t["exit"], float(t["cpu_s"]) / 60,
                                                         float(t["wall_s"]) / 60))
        else:
            o.append("| %s | %s | not run | - | - |" % (bench, setting))
    if times:
        t0 = min(float(t["start"]) for t in times.values())
        t1 = max(float(t["end"]) for t in times.values())
        o += ["", "Total: %.1f CPU-minutes, %.1f minutes of wall time from the first start to the last end."
              % (cpu / 60, (t1 - t0) / 60)]
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as fh:
        fh.write("\n".join(o) + "\n")
    print("doc/crossings.md: %d rows missed, %d runs failed" % (len(missed_all), len(failed)))


if __name__ == "__main__":
    if sys.argv[1:2] == ["plan"]:
        for bench, setting, args in plan():
            print(bench, setting, " ".join(args))
    elif sys.argv[1:2] == ["run"] and len(sys.argv) == 4:
        sys.exit(run(*sys.argv[2:]))
    elif sys.argv[1:2] == ["write"] and len(sys.argv) == 4:
        write(*sys.argv[2:])
    else:
        raise SystemExit(__doc__)

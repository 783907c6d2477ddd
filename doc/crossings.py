#!/usr/bin/env python3
"""A subset of the crossings of the specification's ranges that the four corners leave out: each block's shortest bench once a setting.

    python3 doc/crossings.py plan                      bench, setting and signoff sim's arguments, one run a line
    python3 doc/crossings.py run JOBS OUT [BENCH,...]  every run (or these benches'), at most JOBS ngspice processes at once, into OUT/BENCH.SETTING
    python3 doc/crossings.py write OUT "RUN NAME" [BENCH,...]
                                                       doc/crossings.md from the runs in OUT; with benches, only
                                                       theirs, the others' rows kept as the document holds them

`run` writes each run's output to OUT/BENCH.SETTING.log and its exit status, CPU and wall time to
OUT/runs.tsv; it exits non-zero when any run did (a row missed or a run failed). The status of each
row is signoff's own line ("row NAME, STATUS: ..."); the figure is its spec/values.csv. Where
signoff sim refuses a deck bench's passives (OWN), the own check stands in: OUT/BENCH.SETTING.own.
"""
import csv
import glob
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wire_load  # noqa: E402  the limits as the wire-load document writes them

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ngrun  # noqa: E402  one ngspice run and its failures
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
# Crossings that no setting here runs.
NOT_RUN = ("slow process at 125 °C and 0.735 V", "fast process at -40 °C and 0.665 V",
           "typical process at any end of temperature, supply or passives",
           "slow or fast process with the other end of the passives at any temperature and supply but "
           "its corner's")
OUT_LINES = 12     # last lines of a failed run's logs in the document
# signoff sim refuses --at rscale and cscale for a deck bench whose own text never names them,
# though its cells do. The own check standing in: the deck signoff writes at the setting's base
# corner, its passives' .param lines set to the setting's, run by ngspice and judged here.
OWN = {"win": ("the window cell's delay is set by Rd1..Rd3 and Rc1, all {rscale} inside the cell; "
               "the pumps' filter parts by {rscale} and {cscale}", 19.6e-9)}
PASSIVES = ("rscale", "cscale")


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
        ("ff_hot_hv", "ff", {"temp": max(temp)}, "fast process, hot, at the high supply (ff holds it cold)"),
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


def plan(only=None):
    corners, _ = config()
    runs = []
    for bench, _, _ in BENCHES:
        if only and bench not in only:
            continue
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


def run(jobs, out, only=None):
    """Every run of the plan (only these benches, if given), longest benches first, at most jobs
    ngspice processes at once (a run heavier than jobs runs alone); then the own checks."""
    jobs = int(jobs)
    only = checked(only)
    os.makedirs(out, exist_ok=True)
    todo, running, done = plan(only), {}, []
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
    for bench, setting, args in plan(only):
        if own_wanted(bench, setting):
            t0, c0 = time.time(), os.times()
            code = own(out, bench, setting)
            c1 = os.times()
            cpu = c1.children_user - c0.children_user + c1.children_system - c0.children_system
            done.append((bench, setting + ".own", code, time.time() - t0, cpu, t0, time.time()))
            print("%s %s, own check: exit %d, %.1f CPU-min, %.1f min" % (bench, setting, code, cpu / 60,
                                                                         done[-1][3] / 60), flush=True)
    with open(os.path.join(out, "runs.tsv"), "w") as fh:
        fh.write("bench\tsetting\texit\twall_s\tcpu_s\tstart\tend\n")
        for d in done:
            fh.write("%s\t%s\t%d\t%.1f\t%.1f\t%.0f\t%.0f\n" % d)
    # a run that signoff sim refused for its passives, whose own check met every row, is no failure
    stood = {(b, s[:-4]) for b, s, c, _, _, _, _ in done if s.endswith(".own") and c == 0}
    stood = {k for k in stood if refused(out, *k)}
    return 1 if any(d[2] for d in done if (d[0], d[1]) not in stood) else 0


def refused(out, bench, setting):
    """signoff sim's refusal of the passives for this run, or ''."""
    log = os.path.join(out, "%s.%s.log" % (bench, setting))
    if not os.path.exists(log):
        return ""
    m = re.search(r"(?m)^SIGNOFF ERROR: (the deck of bench \S+ never uses \{(?:%s)\}.*)$" % "|".join(PASSIVES),
                  open(log, errors="replace").read())
    return m.group(1) if m else ""


def checked(only):
    """The benches named (a comma list), each one of BENCHES."""
    if not only:
        return None
    names = only.split(",") if isinstance(only, str) else list(only)
    bad = [n for n in names if n not in [b for b, _, _ in BENCHES]]
    if bad:
        raise SystemExit("crossings: no bench %s among %s" % (bad, [b for b, _, _ in BENCHES]))
    return names


def own_wanted(bench, setting):
    """The own check stands in for this run: a deck bench in OWN at a setting that sets passives."""
    corners, _ = config()
    at = {s: a for s, _, a, _ in settings(corners)}[setting]
    return bench in OWN and any(p in at for p in PASSIVES)


def own(out, bench, setting):
    """The own check: signoff sim writes the deck at the setting's base corner (its rows judged
    there too); the deck's .param lines of the passives set to the setting's; ngspice runs it in
    OUT/BENCH.SETTING.own; each of the bench's rows judged against its limits. Writes result.csv
    (row, figure, status) and own.log there; 0 when every row was met, 1 when one was missed or
    the check could not run."""
    corners, rows = config()
    base, at = {s: (b, a) for s, b, a, _ in settings(corners)}[setting]
    deck_out = os.path.join(out, "%s.%s.deck" % (bench, setting))
    folder = os.path.join(out, "%s.%s.own" % (bench, setting))
    os.makedirs(folder, exist_ok=True)
    log = open(os.path.join(folder, "own.log"), "w")

    def say(msg):
        log.write(msg + "\n")
        log.flush()

    def fail(msg):
        say("own check failed: " + msg)
        with open(os.path.join(folder, "result.csv"), "w") as fh:
            fh.write("row,figure,status\n")
        return 1

    cmd = ["signoff", "sim", CONFIG, bench, "--corner", base, "--out", deck_out]
    say("deck: " + " ".join(cmd))
    with open(deck_out + ".log", "w") as fh:
        r = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    say("signoff sim exit %d (%s)" % (r.returncode, show(deck_out + ".log")))
    src = os.path.join(deck_out, "spec", bench, base)
    init = os.path.join(deck_out, "spice", ".spiceinit")
    for need in (os.path.join(src, "run.sp"), os.path.join(src, "cells.spice"), init):
        if not os.path.exists(need):
            return fail("signoff sim left no %s" % show(need))
    deck = open(os.path.join(src, "run.sp")).read()
    for name in PASSIVES:
        if name not in at:
            continue
        deck, n = re.subn(r"(?m)^\.param %s=\S+$" % name, ".param %s=%g" % (name, at[name]), deck)
        if not n:
            return fail("the deck signoff wrote has no line '.param %s=...'" % name)
        say(".param %s=%g (%d lines)" % (name, at[name], n))
    title, rest = deck.split("\n", 1)
    deck = "%s, passives %s (own check)\n%s" % (title, " ".join("%s=%g" % (p, at[p]) for p in PASSIVES
                                                               if p in at), rest)
    shutil.copy(os.path.join(src, "cells.spice"), folder)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    # a run with an error is void, as signoff voids it: its figures are kept, judged by nobody
    void = ""
    try:
        text = ngrun.run(folder, "run", deck, tend=OWN[bench][1])
    except ngrun.SimError as e:
        void = str(e).replace(ROOT + os.sep, "")
        say("own check failed: the run is void: " + void)
        text = open(os.path.join(folder, "run.log"), errors="replace").read()
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    result, missed = [], False
    for row in rows:
        b, name = row["figure"].split(".", 1)
        if b != bench:
            continue
        try:
            fig = float(printed[name])
        except (KeyError, ValueError):
            return fail("the run printed no %s" % name)
        if fig != fig:
            return fail("%s is nan" % name)
        ok = row.get("min", -float("inf")) <= fig <= row.get("max", float("inf"))
        st = "void" if void else "met" if ok else "missed"
        missed |= not ok
        result.append((row["name"], fig, st))
        say("row %s: %s %.5g (%s)" % (row["name"], st, fig, limit(row)))
    if not result:
        return fail("no row of bench %s in %s" % (bench, CONFIG))
    with open(os.path.join(folder, "result.csv"), "w") as fh:
        fh.write("row,figure,status\n")
        for name, fig, st in result:
            fh.write("%s,%.6g,%s\n" % (name, fig, st))
    return 1 if missed or void else 0


def flags(out, bench, setting, base):
    """(name, at base, at setting) of the 0/1 lines the deck printed that differ between signoff's run
    at the base corner and the own check's."""
    def printed(path):
        if not os.path.exists(path):
            return {}
        return dict(re.findall(r"(?m)^(\w+) = ([01])$", open(path, errors="replace").read()))
    a = printed(os.path.join(out, "%s.%s.deck" % (bench, setting), "spec", bench, base, "run.log"))
    b = printed(os.path.join(out, "%s.%s.own" % (bench, setting), "run.log"))
    return [(k, a[k], b[k]) for k in a if k in b and a[k] != b[k]]


def own_result(out, bench, setting):
    """{row: (figure, status)} of an own check, or None if it left none; the reason of a failure."""
    folder = os.path.join(out, "%s.%s.own" % (bench, setting))
    path = os.path.join(folder, "result.csv")
    if not os.path.exists(path):
        return None, "not run (no %s)" % show(path)
    with open(path) as fh:
        res = {r["row"]: (float(r["figure"]), r["status"]) for r in csv.DictReader(fh)}
    why = ""
    if not res or any(st == "void" for _, st in res.values()):
        lines = [l for l in tail(os.path.join(folder, "own.log")) if l.startswith("own check failed")]
        why = lines[-1][len("own check failed: "):] if lines else "no rows judged"
    return res, why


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


def kept(only):
    """What doc/crossings.md now holds for the benches not in only: each bench's run, the rows
    {(setting, bench): [(row, figure, status)]}, the sections of runs that failed
    {(bench, setting): lines} and the run times {(bench, setting): table line}."""
    path = os.path.join(ROOT, "doc", "crossings.md")
    if not os.path.exists(path):
        raise SystemExit("crossings: no doc/crossings.md whose other benches' rows could be kept")
    text = open(path).read()
    m = re.search(r"Runs: (.*?)\. Written ", text)
    if not m:
        raise SystemExit("crossings: doc/crossings.md names no run ('Runs: ... Written')")
    part = {}
    for name in ("Benches", "Rows", "Runs that failed", "Run times"):
        got = re.search(r"(?ms)^## %s\n(.*?)(?=^## |\Z)" % re.escape(name), text)
        if not got:
            raise SystemExit("crossings: doc/crossings.md has no section %s" % name)
        part[name] = got.group(1)
    out = {"run": {}, "rows": {}, "failed": {}, "times": {}, "total": ""}
    head = None
    for line in part["Benches"].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[:1] == ["bench"]:
            head = cells
        elif head and len(cells) == len(head) and not cells[0].startswith("---"):
            out["run"][cells[0]] = cells[head.index("run")] if "run" in head else m.group(1)
    for line in part["Rows"].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0] not in ("setting",) and not cells[0].startswith("---"):
            setting, bench, row, fig, _, status = cells
            out["rows"].setdefault((setting, bench), []).append((row.replace(" (stretch)", ""), fig, status))
    for sec in re.findall(r"(?ms)^### .*?(?=^### |\Z)", part["Runs that failed"]):
        b, st = re.match(r"### (\S+) at (\S+)", sec).groups()
        out["failed"][(b, st)] = sec.rstrip("\n").splitlines()
    for line in part["Run times"].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 5 and cells[0] not in ("bench",) and not cells[0].startswith("---"):
            out["times"][(cells[0], cells[1])] = line
        elif line.startswith("Total:"):
            out["total"] = line
    missing = [b for b, _, _ in BENCHES if b not in only and b not in out["run"]]
    if missing:
        raise SystemExit("crossings: doc/crossings.md holds no run of %s" % missing)
    return out


def own_note(bench):
    return ("signoff sim refused the deck of bench %s at the passives' settings: it checks that the deck's own "
            "text uses each parameter set with --at, while %s. The project's own check stands in: "
            "`signoff sim %s %s --corner C --out build/crossings/%s.SETTING.deck` writes the deck at the "
            "setting's base corner, its `.param rscale` and `.param cscale` lines are set to the setting's "
            "passives, ngspice runs it in build/crossings/%s.SETTING.own, and each row's figure (the "
            "deck's own printed line) is judged against the row's limits. A run with an error line is "
            "void, as signoff voids such a run: its figures are shown and meet nothing."
            % (bench, OWN[bench][0], CONFIG, bench, bench, bench))


def write(out, run_name, only=None):
    only = checked(only)
    corners, rows = config()
    sets = settings(corners)
    old = kept(only) if only else None
    mine_b = [b for b, _, _ in BENCHES if not only or b in only]
    times = {}
    tsv = os.path.join(out, "runs.tsv")
    if os.path.exists(tsv):
        with open(tsv) as fh:
            for r in csv.DictReader(fh, delimiter="\t"):
                times[(r["bench"], r["setting"])] = r
    res, owns = {}, {}
    byname = {r["name"]: r for r in rows}
    for bench, _, _ in BENCHES:
        mine = [r for r in rows if r["figure"].split(".")[0] == bench]
        for setting, _, _, _ in sets:
            if bench in mine_b:
                res[(bench, setting)] = outcome(out, bench, setting, mine)
                if own_wanted(bench, setting):
                    owns[(bench, setting)] = own_result(out, bench, setting)
            else:
                res[(bench, setting)] = {
                    "rows": [(byname[n], "" if f == "-" else f, st) for n, f, st in old["rows"].get((setting, bench), [])],
                    "failed": "kept" if (bench, setting) in old["failed"] else "", "lines": []}
                if not res[(bench, setting)]["rows"]:
                    raise SystemExit("crossings: doc/crossings.md holds no rows of %s at %s" % (bench, setting))

    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    if only:
        runs = "%s (benches %s); the other benches' rows, failed runs and run times kept as this document " \
               "held them" % (run_name, ", ".join(mine_b))
    else:
        runs = run_name
    o = ["# Godwit-clock: a subset of the crossings of the specification's ranges", "",
         "Generated by doc/crossings.py (`make crossings`); do not edit. Runs: %s. Written %s from "
         "the runs' folders." % (runs, when), "",
         "The four corners pair slow process with the low supply and large passives, and fast process "
         "with the high supply and small passives. The settings below are a subset of the crossings of "
         "the specification's ranges (0.7 V ±5 %%, -40..125 °C, passives ±20 %%) that the corners leave "
         "out. Not run here: %s. The logic bench's start-up cases run on plants measured at every "
         "crossing of supply and temperature at each process (row startup_crossings). "
         "Each block's shortest bench ran once at each setting, through `signoff sim %s BENCH "
         "--corner C --at NAME=VALUE ... --out build/crossings/BENCH.SETTING`; the status of each row "
         "is signoff's own, except where signoff sim refused the setting and the project's own check "
         "stands in (section Own check standing in). These runs are not part of the sign-off run, which "
         "judges the four corners." % ("; ".join(NOT_RUN), CONFIG), "",
         "## Settings", "",
         "| setting | corner | process | temp (°C) | vdd (V) | rscale | cscale | what it crosses |",
         "|---|---|---|---|---|---|---|---|"]
    for setting, base, at, what in sets:
        p, t, v, rs, cs = conditions(corners[base], at)
        o.append("| %s | %s, with %s | %s | %g | %g | %g | %g | %s |"
                 % (setting, base, " ".join("%s=%g" % kv for kv in at.items()), p, t, v, rs, cs, what))
    o += ["", "## Benches", "",
          "| bench | block | rows | what it runs | run |", "|---|---|---|---|---|"]
    for bench, block, why in BENCHES:
        names = ", ".join(r["name"] for r in rows if r["figure"].split(".")[0] == bench)
        o.append("| %s | %s | %s | %s | %s |" % (bench, block, names, why,
                                                 run_name if bench in mine_b else old["run"][bench]))
    o += ["", "Left out:", ""]
    o += ["- %s: %s." % kv for kv in SKIPPED.items()]

    o += ["", "## Summary", "",
          "Each cell: met (every row), missed (the rows, figure against limit; stretch rows marked) or "
          "failed (the run left rows without figures; its last lines are under Runs that failed); where "
          "signoff sim refused the setting, the own check's verdict follows.", "",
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
                words.append("refused by signoff sim" if refused(out, bench, setting) and bench in mine_b
                             else "failed")
            if miss:
                words.append("missed " + ", ".join("%s%s %s (%s)" % (row["name"], " (stretch)" * bool(row.get("stretch")),
                                                                    "%.4g" % float(fig), limit(row)) for row, fig in miss))
            if (bench, setting) in owns:
                got, why = owns[(bench, setting)]
                omiss = [(n, f) for n, (f, st) in (got or {}).items() if st == "missed"]
                missed_all += [(setting, bench, byname[n], f) for n, f in omiss]
                words.append("own check: " + ("failed (%s)" % why.split(":")[0] if why or not got else
                                              "missed " + ", ".join("%s %.4g (%s)" % (n, f, limit(byname[n]))
                                                                    for n, f in omiss) if omiss else "met"))
            if not words:
                words.append("met")
            cells.append("; ".join(words))
        o.append("| %s | %s |" % (setting, " | ".join(cells)))

    o += ["", "## Rows", "", "| setting | bench | row | figure | limit | signoff's status |",
          "|---|---|---|---|---|---|"]
    for setting, _, _, _ in sets:
        for bench, _, _ in BENCHES:
            got = (owns.get((bench, setting)) or (None, ""))[0] or {}
            for row, fig, s in res[(bench, setting)]["rows"]:
                if row["name"] in got and fig in ("", "nan"):
                    fig = "%.6g" % got[row["name"]][0]
                    s = "refused by signoff sim; own check: %s" % got[row["name"]][1]
                o.append("| %s | %s | %s%s | %s | %s | %s |"
                         % (setting, bench, row["name"], " (stretch)" * bool(row.get("stretch")),
                            "%.5g" % float(fig) if fig not in ("", "nan") else "-", limit(row), s))

    o += ["", "## Own check standing in", ""]
    if not owns:
        o.append("None in this run." if not only else "None for the benches of this run.")
    for bench in dict.fromkeys(b for b, _ in owns):
        o += [own_note(bench), "",
              "| setting | base corner | rscale | cscale | row | figure | limit | own check |",
              "|---|---|---|---|---|---|---|---|"]
        for setting, base, at, _ in sets:
            if (bench, setting) not in owns:
                continue
            got, why = owns[(bench, setting)]
            _, _, _, rs, cs = conditions(corners[base], at)
            if not got:
                o.append("| %s | %s | %g | %g | - | - | - | failed: %s |" % (setting, base, rs, cs, why))
                continue
            for row in rows:
                if row["name"] in got:
                    f, st = got[row["name"]]
                    o.append("| %s | %s | %g | %g | %s | %.5g | %s | %s |"
                             % (setting, base, rs, cs, row["name"], f, limit(row), st))
        o.append("")
        for setting, base, _, _ in sets:
            got, why = owns.get((bench, setting), (None, ""))
            if why:
                o += ["At %s the own check failed: %s." % (setting, why), ""]
                flips = flags(out, bench, setting, base)
                if flips:
                    o += ["Flags the deck printed that differ from its run at %s (the deck signoff wrote):" % base, "",
                          "| flag | at %s | at %s |" % (base, setting), "|---|---|---|"]
                    o += ["| %s | %s | %s |" % f for f in flips] + [""]

    o += ["", "## Runs that failed", ""]
    failed = [(k, r) for k, r in res.items() if r["failed"]]
    if not failed:
        o.append("None.")
    for (bench, setting), r in failed:
        if r["failed"] == "kept":
            o += old["failed"][(bench, setting)] + [""]
            continue
        args = dict((b, a) for b, s, a in [(b, s, a) for b, s, a in plan()] if s == setting)[bench]
        t = times.get((bench, setting))
        o += ["### %s at %s" % (bench, setting), "",
              "`%s`%s. signoff: %s" % (" ".join(command(bench, setting, args, "build/crossings")),
                                       ", exit %s" % t["exit"] if t else "", r["failed"]), ""]
        for what, lines in r["lines"]:
            o += ["Last lines of %s:" % what, "", "```"] + lines + ["```", ""]

    o += ["", "## Run times", "",
          "CPU time of each run (signoff sim and every process under it, from the operating system) "
          "and its wall time, with up to JOBS ngspice processes at once (the ring bench runs two); an own "
          "check's time (setting.own) holds its signoff sim run at the base corner and its ngspice run.", "",
          "| bench | setting | exit | CPU (min) | wall (min) |", "|---|---|---|---|---|"]
    cpu = 0.0
    for bench, setting, _ in plan():
        keys = [setting] + [setting + ".own"] * own_wanted(bench, setting)
        for key in keys:
            t = times.get((bench, key))
            if bench not in mine_b:
                if (bench, key) in old["times"]:
                    o.append(old["times"][(bench, key)])
                continue
            if t:
                cpu += float(t["cpu_s"])
                o.append("| %s | %s | %s | %.1f | %.1f |" % (bench, key, t["exit"], float(t["cpu_s"]) / 60,
                                                             float(t["wall_s"]) / 60))
            else:
                o.append("| %s | %s | not run | - | - |" % (bench, key))
    if times:
        t0 = min(float(t["start"]) for t in times.values())
        t1 = max(float(t["end"]) for t in times.values())
        o += ["", "%s: %.1f CPU-minutes, %.1f minutes of wall time from the first start to the last end."
              % ("Total of the runs of benches %s" % ", ".join(mine_b) if only else "Total", cpu / 60, (t1 - t0) / 60)]
    if only and old["total"]:
        o += ["", "Kept from the document before (the other benches' runs): " + old["total"]]
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as fh:
        fh.write("\n".join(o) + "\n")
    print("doc/crossings.md: %d rows missed, %d runs failed" % (len(missed_all), len(failed)))


if __name__ == "__main__":
    if sys.argv[1:2] == ["plan"]:
        for bench, setting, args in plan():
            print(bench, setting, " ".join(args))
    elif sys.argv[1:2] == ["run"] and len(sys.argv) in (4, 5):
        sys.exit(run(*sys.argv[2:]))
    elif sys.argv[1:2] == ["write"] and len(sys.argv) in (4, 5):
        write(*sys.argv[2:])
    else:
        raise SystemExit(__doc__)

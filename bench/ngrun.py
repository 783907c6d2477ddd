"""Runs one ngspice deck in a run folder; reads its vectors and edge times."""
import os
import re
import signal
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, wait

import numpy as np

# ngspice CPU seconds, simulated transient seconds and transient Newton iterations of every run
# made through this module, this process
CPU = [0.0]
SIM = [0.0]
ITER = [0]
_TALLY_LOCK = threading.Lock()             # benches run decks from threads
NPAR = max(1, int(os.environ.get("GODWIT_NPAR", "2")))   # ngspice processes at once
_SLOTS = threading.BoundedSemaphore(NPAR)  # held by run() for each ngspice process
_LOCAL = threading.local()                 # each thread's open meters and task
_INIT_LOCK = threading.Lock()              # no run reads a half-written .spiceinit
_OWNER = {}                                # file written -> side_by_side task holding it
_LIVE = set()                              # ngspice processes running now
_STOP = threading.Event()                  # set when a bench is stopped: no new ngspice
_SIM_AS = [0]                              # SIM in attoseconds: a sum in no order's rounding

# appended to a transient deck's .control block: the time it reached and its Newton iterations
TRAN_TALLY = ("rusage all\nlet ngrun_tend = time[length(time)-1]\n"
              "echo \"ngrun_tend = $&ngrun_tend\"\n")

FAIL_PAT = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|no convergence|singular",
                      re.I | re.M)


class SimError(RuntimeError):
    """A run that failed: non-zero exit, an error line, a transient that stopped early, no data."""


def spiceinit(folder):
    """One ngspice thread a run; the kit's BSIM-CMG from $PDK_ROOT (kept if signoff wrote one)."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    with _INIT_LOCK:
        _spiceinit(path)


def _spiceinit(path):
    if not os.path.exists(path):
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SimError("PDK_ROOT is not set: the kit's BSIM-CMG model can't be found")
        with open(path, "w") as fh:
            fh.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     "osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)


def stopped_at(log):
    """Times at which a transient reported 'timestep too small'."""
    return [float(x) for x in re.findall(r"timestep too small; time = ([0-9.eE+-]+)", log, re.I)]


def run(folder, name, deck, tend=None, check=True):
    """Write NAME.sp in folder, run it; returns the log text. With check, raises SimError on a
    failure. ngspice 45 now and then reports 'timestep too small' on the very last step with the
    whole run done: with tend given, that one (at 99.9 % of tend or later) is no failure."""
    spiceinit(folder)
    tran = re.search(r"^\s*\.tran\b", deck, re.M | re.I) and re.search(r"^\s*\.endc\b", deck, re.M | re.I)
    if tran:
        k = [m.start() for m in re.finditer(r"^\s*\.endc\b", deck, re.M | re.I)][-1]
        deck = deck[:k] + TRAN_TALLY + deck[k:]
    _claim(folder, name, deck)
    with open(os.path.join(folder, name + ".sp"), "w") as fh:
        fh.write(deck)
    rc, ru, log = _ngspice(folder, name)
    with open(os.path.join(folder, name + ".log"), "w") as fh:
        fh.write(log)
    _add_cpu(ru.ru_utime + ru.ru_stime)
    if tran:
        tally(log)
    if check:
        failure = failed(log, rc, tend)
        if failure:
            raise SimError("%s: %s (see %s)" % (name, failure, os.path.join(folder, name + ".log")))
    return log


class _Task:
    """One call of a side_by_side group, under the task that started it (None: no group)."""

    def __init__(self, parent):
        self.parent = parent


def _task():
    return getattr(_LOCAL, "task", None)


def _within(owner, task):
    """owner is task or one of the tasks it runs under."""
    while task is not None and task is not owner:
        task = task.parent
    return task is owner


def _claim(folder, name, deck):
    """The files a run writes (its deck, log and wrdata files), held by its task until its whole
    side_by_side group has ended, so that what the task and its callers read back is its own.
    A task beside it, or under one beside it, that would write one of them raises SimError,
    whether or not the two runs overlap in time."""
    files = {os.path.join(os.path.abspath(folder), f) for f in
             [name + ".sp", name + ".log"] + re.findall(r"^\s*wrdata\s+(\S+)", deck, re.M | re.I)}
    me = _task()
    with _TALLY_LOCK:
        clash = sorted(f for f in files if f in _OWNER and not _within(_OWNER[f], me))
        if clash:
            raise SimError("%s: %s written by a run beside it" % (name, ", ".join(clash)))
        for f in files:
            if me is None:
                _OWNER.pop(f, None)
            else:
                _OWNER[f] = me


def _ngspice(folder, name):
    """ngspice -b NAME.sp in folder, one of NPAR at once: exit code, the child's own rusage
    (wait4; a difference of os.times() would also count the runs of other threads that ended
    meanwhile) and its output."""
    with _SLOTS, tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        # in the bench's process group (signoff stops the group), and no start once stopped
        with _TALLY_LOCK:
            if _STOP.is_set():
                raise SimError("%s: not started, the bench is stopping" % name)
            try:
                p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out,
                                     stderr=err)
            except FileNotFoundError:
                raise SimError("ngspice is not on PATH")
            _LIVE.add(p)
        # ended, not reaped yet: while in _LIVE its pid is never another process's
        try:
            os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOWAIT)
        except BaseException:
            with _TALLY_LOCK:          # no ngspice left running past its bench
                _LIVE.discard(p)
                os.kill(p.pid, signal.SIGKILL)
            p.wait()
            raise
        with _TALLY_LOCK:
            _LIVE.discard(p)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        return p.returncode, ru, "".join(_text(f) for f in (out, err))


def _text(fh):
    """A captured stream as text mode reads it: decoded, universal newlines."""
    fh.seek(0)
    return fh.read().decode(errors="replace").replace("\r\n", "\n").replace("\r", "\n")


def _meters():
    if not hasattr(_LOCAL, "meters"):
        _LOCAL.meters = []
    return _LOCAL.meters


def _add_cpu(s):
    with _TALLY_LOCK:
        CPU[0] += s
        for m in {id(m): m for m in _meters()}.values():    # a meter opened twice counts once
            m.cpu += s


class Meter:
    """ngspice CPU seconds of the runs made while open, in its thread and in the threads that
    side_by_side starts from there."""

    def __init__(self):
        self.cpu = 0.0

    def __enter__(self):
        _meters().append(self)
        return self

    def __exit__(self, *exc):
        _meters().remove(self)


def side_by_side(*fns):
    """Each fn() from a thread of its own, the ngspice processes NPAR at once (run() holds a slot
    for each, however nested); the results in order. The threads carry this thread's open meters.
    Every call ends before the first error, in the order given, is raised; the files each wrote
    stay its own until all have ended (_claim). Stopped while waiting (a signal's exception),
    it kills every ngspice running and starts no more. With NPAR 1 they run here, in order."""
    if NPAR == 1 or len(fns) < 2:
        return [fn() for fn in fns]
    outer, parent = list(_meters()), _task()
    tasks = [_Task(parent) for _ in fns]

    def call(fn, task):
        _LOCAL.meters, _LOCAL.task = list(outer), task
        try:
            return fn()
        finally:
            _LOCAL.meters, _LOCAL.task = [], None
    try:
        with ThreadPoolExecutor(len(fns)) as ex:
            futs = [ex.submit(call, fn, t) for fn, t in zip(fns, tasks)]
            try:
                wait(futs)
            except BaseException:
                stop()
                raise
    finally:
        with _TALLY_LOCK:          # the group's files pass to the task that started it
            for f, t in list(_OWNER.items()):
                if t in tasks:
                    if parent is None:
                        del _OWNER[f]
                    else:
                        _OWNER[f] = parent
    return [f.result() for f in futs]


def stop():
    """Kill every ngspice this process runs and start no more (a bench that is stopping)."""
    with _TALLY_LOCK:
        _STOP.set()
        for p in _LIVE:
            os.kill(p.pid, signal.SIGKILL)     # not p.kill(): its poll could reap the child


def tally(log):
    """Add a transient run's simulated time and Newton iterations (TRAN_TALLY's lines) to SIM, ITER."""
    t = re.findall(r"^ngrun_tend = ([0-9.eE+-]+)", log, re.M)
    it = re.findall(r"^Transient iterations = (\d+)", log, re.M)
    with _TALLY_LOCK:
        if t:
            _SIM_AS[0] += round(float(t[-1]) * 1e18)
            SIM[0] = _SIM_AS[0] * 1e-18
        if it:
            ITER[0] += int(it[-1])


def failed(log, rc, tend=None):
    """What failed in a run, or None."""
    late = tend is not None and stopped_at(log) and all(t >= 0.999 * tend for t in stopped_at(log))
    # a warning ngspice recovers from (a singular matrix on a first Newton step) is no failure
    bad = [l.strip() for l in log.splitlines() if FAIL_PAT.search(l) and "model issue" not in l.lower()
           and not (l.lower().lstrip().startswith("warning") and "too small" not in l.lower())]
    if late:
        bad = [l for l in bad if not re.search(r"timestep too small|aborted|incomplete or empty netlist|"
                                               r"no simulations run", l, re.I)]
    if tend is not None and stopped_at(log) and not late:
        return "transient stopped at %.4g s of %.4g s" % (min(stopped_at(log)), tend)
    if bad:
        return "; ".join(bad[:3])
    if rc != 0 and not late:
        return "ngspice exit code %d" % rc
    return None


def wrdata(path, names=None):
    """Vectors of a wrdata file. Written with `set wr_singlescale` and `set wr_vecnames`: a dict
    of lower-case vector name to array, 'time' first. Otherwise (no header line) give names:
    wrdata repeats the scale before every vector, so columns are (t, v1, t, v2, ...)."""
    if not os.path.exists(path):
        raise SimError("no data file %s" % path)
    with open(path) as fh:
        first = fh.readline().split()
    try:
        float(first[0])
        header = False
    except (ValueError, IndexError):
        header = True
    data = np.loadtxt(path, skiprows=1 if header else 0, ndmin=2)
    if data.shape[0] < 2:
        raise SimError("%s has %d rows" % (path, data.shape[0]))
    if header:
        out = {n.lower(): data[:, i] for i, n in enumerate(first)}
        if "time" not in out:
            out["time"] = data[:, 0]
        return out
    if names is None:
        raise SimError("%s has no vector names" % path)
    out = {"time": data[:, 0]}
    for k, n in enumerate(names):
        out[n.lower()] = data[:, 2 * k + 1]
    return out


def edges(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nearest_errors(ref, fb):
    """For each REF edge, the FB edge nearest it less the REF edge (nan with no FB edge)."""
    err = []
    for tr in ref:
        j = np.searchsorted(fb, tr)
        c = [fb[k] for k in (j - 1, j) if 0 <= k < len(fb)]
        err.append(min(c, key=lambda x: abs(x - tr)) - tr if c else np.nan)
    return np.array(err)


def first_above(t, v, level):
    """First time v is above level, or None."""
    idx = np.nonzero(v > level)[0]
    return None if len(idx) == 0 else float(t[idx[0]])


def header_param(header, name):
    """A .param value from a header file (e.g. vdd, cscale)."""
    with open(header) as fh:
        txt = fh.read()
    m = re.search(r"\b%s\s*=\s*([0-9.eE+-]+)" % re.escape(name), txt)
    if not m:
        raise SimError("no .param %s in %s" % (name, header))
    return float(m.group(1))

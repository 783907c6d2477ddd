"""ngrun: decks side by side (slots, meters, file claims, order, stop)."""
import os
import signal
import stat
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import ngrun  # noqa: E402

# a stand-in ngspice: burns a little CPU, writes its pid and when it ran, prints a transient's
# tally; a deck named long* sleeps 30 s
FAKE = """#!/bin/sh
echo $$ > "$2.pid"
s=$(date +%s.%N)
i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done
case "$2" in long*) sleep 30;; slow*) sleep 0.6;; *) sleep 0.2;; esac
echo "$s $(date +%s.%N)" > "$2.t"
echo "ngrun_tend = 1.1e-9"
echo "Transient iterations = 7"
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(FAKE)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    monkeypatch.setattr(ngrun, "NPAR", 2)
    monkeypatch.setattr(ngrun, "_SLOTS", threading.BoundedSemaphore(2))
    monkeypatch.setattr(ngrun, "_STOP", threading.Event())
    monkeypatch.setattr(ngrun, "_OWNER", {})
    work = tmp_path / "work"
    work.mkdir()
    return work


def _tran(name):
    return "* %s\n.tran 1p 1n\n.control\nrun\nwrdata %s.dat v(a)\n.endc\n.end\n" % (name, name)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    with open("/proc/%d/stat" % pid) as fh:      # a zombie is not running
        return fh.read().split(")")[-1].split()[0] != "Z"


def test_at_most_npar_at_once(fake):
    names = ["d%d" % k for k in range(5)]
    out = ngrun.side_by_side(*(lambda n=n: (ngrun.run(str(fake), n, _tran(n)), n)[1] for n in names))
    assert out == names
    spans = [[float(x) for x in (fake / ("%s.sp.t" % n)).read_text().split()] for n in names]
    most = max(sum(1 for a, b in spans if a <= t < b) for t, _ in spans)
    assert most == 2


def test_results_in_order_given_not_as_ended(fake):
    out = ngrun.side_by_side(lambda: (ngrun.run(str(fake), "slow", _tran("slow")), "first")[1],
                             lambda: (ngrun.run(str(fake), "quick", _tran("quick")), "second")[1])
    assert out == ["first", "second"]


def test_meters_nested_and_tally(fake):
    sim0, it0 = ngrun.SIM[0], ngrun.ITER[0]
    with ngrun.Meter() as outer:
        def inner():
            with ngrun.Meter() as m:
                ngrun.side_by_side(lambda: ngrun.run(str(fake), "a", _tran("a")),
                                   lambda: ngrun.run(str(fake), "b", _tran("b")))
            return m.cpu
        cpu_in, _ = ngrun.side_by_side(inner, lambda: ngrun.run(str(fake), "c", _tran("c")))
    assert 0 < cpu_in < outer.cpu
    assert ngrun.ITER[0] - it0 == 21
    assert ngrun.SIM[0] - sim0 == pytest.approx(3.3e-9, rel=1e-12)


def test_meter_opened_again_beside_counts_once(fake):
    cpu0 = ngrun.CPU[0]
    m = ngrun.Meter()

    def again(n):
        with m:
            ngrun.run(str(fake), n, _tran(n))
    with m:
        ngrun.side_by_side(lambda: again("a"), lambda: again("b"))
    assert m.cpu == pytest.approx(ngrun.CPU[0] - cpu0, rel=1e-12)


def test_sim_sum_is_exact_in_any_order():
    sim0 = ngrun.SIM[0]
    logs = ["ngrun_tend = %s\n" % x for x in ("1.1e-9", "2.2e-9", "3.3e-9", "7.7e-12")]
    ngrun.side_by_side(*(lambda lg=lg: ngrun.tally(lg) for lg in logs))
    assert ngrun._SIM_AS[0] * 1e-18 == ngrun.SIM[0]
    assert round((ngrun.SIM[0] - sim0) * 1e18) == 6607700000


def test_same_file_beside_fails_overlapping(fake):
    def clash(k):
        return ngrun.run(str(fake), "x%d" % k, _tran("shared"))
    with pytest.raises(ngrun.SimError, match="written by a run beside it"):
        ngrun.side_by_side(lambda: clash(0), lambda: (time.sleep(0.05), clash(1)))
    assert not ngrun._OWNER


def test_same_file_beside_fails_after_the_other_ended(fake):
    # the first run has ended and been read back when the second would overwrite it: still a
    # clash, as its caller may read it after the group
    first = threading.Event()

    def one():
        ngrun.run(str(fake), "y0", _tran("shared"))
        first.set()

    def two():
        first.wait()
        return ngrun.run(str(fake), "y1", _tran("shared"))
    with pytest.raises(ngrun.SimError, match="shared.dat written by a run beside it"):
        ngrun.side_by_side(one, two)
    assert not ngrun._OWNER


def test_clash_with_a_nested_run_beside(fake):
    def nested():
        ngrun.side_by_side(lambda: ngrun.run(str(fake), "n0", _tran("n0")),
                           lambda: ngrun.run(str(fake), "n1", _tran("n1")))

    def later():
        time.sleep(1.0)                # after the nested group has ended
        ngrun.run(str(fake), "n1", _tran("n1"))
    with pytest.raises(ngrun.SimError, match="n1.dat, .*n1.log, .*n1.sp written by a run beside it"):
        ngrun.side_by_side(nested, later)


def test_own_and_callers_files_rewritten_in_turn(fake):
    w = str(fake)
    ngrun.run(w, "p", _tran("p"))                 # written before the group, here
    ngrun.side_by_side(lambda: [ngrun.run(w, "p", _tran("p")), ngrun.run(w, "p", _tran("p"))],
                       lambda: ngrun.run(w, "q", _tran("q")))
    ngrun.side_by_side(lambda: ngrun.run(w, "q", _tran("q")),       # a new group: q is free
                       lambda: ngrun.run(w, "p", _tran("p")))
    assert not ngrun._OWNER


def test_first_error_in_order_after_all_end(fake):
    done = []

    def slow_ok():
        ngrun.run(str(fake), "ok", _tran("ok"))
        done.append("ok")

    def bad(msg):
        raise ValueError(msg)
    with pytest.raises(ValueError, match="first"):
        ngrun.side_by_side(lambda: bad("first"), slow_ok, lambda: bad("second"))
    assert done == ["ok"]


def test_error_beside_leaves_no_ngspice_running(fake):
    def bad():
        time.sleep(0.3)
        raise ValueError("bad")
    t0 = time.time()
    with pytest.raises(ValueError):
        ngrun.side_by_side(bad, lambda: ngrun.run(str(fake), "slow", _tran("slow")))
    assert time.time() - t0 >= 0.6                # the other run was waited for
    assert not _alive(int((fake / "slow.sp.pid").read_text()))


def test_stopped_while_waiting_kills_every_ngspice(fake):
    ticks = [0]

    def on_alarm(*_):
        # the stop comes once both slots' stand-ins have started (a loaded machine starts them
        # late), or after 100 ticks
        ticks[0] += 1
        if ticks[0] >= 100 or sum((fake / ("long%d.sp.pid" % k)).exists() for k in range(3)) >= 2:
            signal.setitimer(signal.ITIMER_REAL, 0)
            raise KeyboardInterrupt
    old = signal.signal(signal.SIGALRM, on_alarm)
    signal.setitimer(signal.ITIMER_REAL, 0.2, 0.1)
    t0 = time.time()
    try:
        with pytest.raises(KeyboardInterrupt):
            ngrun.side_by_side(lambda: ngrun.run(str(fake), "long0", _tran("long0")),
                               lambda: ngrun.run(str(fake), "long1", _tran("long1")),
                               lambda: ngrun.run(str(fake), "long2", _tran("long2")))
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, old)
    assert time.time() - t0 < 10
    # two stand-ins held the slots (the threads take them in no set order), the third none
    started = [f for f in (fake / ("long%d.sp.pid" % k) for k in range(3)) if f.exists()]
    assert len(started) == 2                        # its slot came after the stop
    assert not any(_alive(int(f.read_text())) for f in started)
    assert not ngrun._LIVE and not ngrun._OWNER
    with pytest.raises(ngrun.SimError, match="bench is stopping"):
        ngrun.run(str(fake), "after", _tran("after"))


def test_spiceinit_written_once_whole(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    folder = str(tmp_path / "w")
    ngrun.side_by_side(*(lambda: ngrun.spiceinit(folder) for _ in range(8)))
    text = (tmp_path / "w" / ".spiceinit").read_text()
    assert text.count("set num_threads=1") == 1
    assert text.endswith("/nonexistent/asap7/models/osdi/bsimcmg.osdi\n")

"""Logic bench cases (cocotb on Icarus): godwit_ctrl with its loop closed around the model's plant."""
import collections
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "bench")]
from model import band_search, plant  # noqa: E402
from logic import CROSSINGS  # noqa: E402

T_PS = 4000                      # REF period
K_DAC, H = band_search.register_defaults()
A_CTRL, A_N, A_BAND, A_KCUT, A_STATUS, A_H0 = 0x0, 0x1, 0x2, 0x3, 0x4, 0x8
EN, FL, MAN, RELOCK = 1, 2, 4, 8
S_LOCK, S_LOL, S_SEARCHING, S_NOOSC, S_REFUSED, S_CALFAIL, S_TIMEOUT = 1, 2, 4, 8, 16, 32, 64
W1C_ALL = S_LOL | S_NOOSC | S_REFUSED | S_CALFAIL | S_TIMEOUT
ST_OFF, ST_BIAS, ST_OSC, ST_SEARCH, ST_RELEASE, ST_RUN, ST_HALT, ST_CODE, ST_REACH = range(9)
OUTPUTS = ("ndiv", "cpc", "band", "preset", "pfd_en", "fl_en", "bias_en", "lock", "lol",
           "reg_rdata")
LOCK_LIMIT = 1500                # REF cycles from enable to lock (start-up about 550)


def val(sig):
    """A signal's value as an int, None when any bit is X or Z."""
    s = str(sig.value).lower()
    if any(c not in "01" for c in s):
        return None
    return int(s, 2)


class Harness:
    """Clock, reset, registers, and the plant driven by the RTL's outputs each REF cycle: FB edges
    from the plant (or held still, or a single edge), INW and OUTL as the win cell holds them."""

    def __init__(self, dut, corner="tt", scale=1.0):
        self.dut = dut
        ring, blocks = plant.load_measured(os.path.join(ROOT, "model", "plant", corner + ".json"))
        if scale != 1.0:
            ring = plant.scaled(ring, scale)
        self.ring, self.corner = ring, corner
        self.plant = plant.Plant(ring, blocks)
        self.fb_mode = "plant"          # plant, still, single, stops
        self.single_sent = False
        self.stop_at = None
        self.flags = None               # None, or f(cycle) -> (inw, outl) in place of the plant's
        self.hist = []                  # each REF cycle: the RTL's outputs and states
        self.t0 = None
        self.fbq, self.fbev = collections.deque(), Event()
        self.flq, self.flev = collections.deque(), Event()
        self.last_rise = None
        self.log = dut._log

    async def reset_in(self):
        """Inputs idle, REF running, then rst_n falls."""
        dut = self.dut
        dut.rst_n.value = 1
        dut.fb.value = 0
        dut.inw.value = 0
        dut.outl.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        cocotb.start_soon(Clock(dut.clk_ref, T_PS, unit="ps").start())
        await Timer(T_PS // 4, unit="ps")
        dut.rst_n.value = 0

    def run_plant(self):
        cocotb.start_soon(self._drive(self.fbq, self.fbev, self.dut.fb))
        cocotb.start_soon(self._drive_flags())
        cocotb.start_soon(self._loop())

    async def start(self):
        await self.reset_in()
        await Timer(2 * T_PS, unit="ps")
        self.dut.rst_n.value = 1
        self.run_plant()
        await ClockCycles(self.dut.clk_ref, 4)

    async def _drive(self, q, ev, sig):
        while True:
            if not q:
                ev.clear()
                await ev.wait()
                continue
            t, v = q[0]
            now = get_sim_time("ps")
            if t > now:
                await Timer(t - now, unit="ps")
            q.popleft()
            sig.value = v

    async def _drive_flags(self):
        while True:
            if not self.flq:
                self.flev.clear()
                await self.flev.wait()
                continue
            t, inw, outl = self.flq[0]
            now = get_sim_time("ps")
            if t > now:
                await Timer(t - now, unit="ps")
            self.flq.popleft()
            self.dut.inw.value = int(inw)
            self.dut.outl.value = int(outl)

    def outputs(self):
        d = self.dut
        o = {k: val(getattr(d, k)) for k in OUTPUTS}
        o["seq"] = val(d.u_seq.state_q)
        o["ld"] = val(d.u_ld.state_q)
        o["bs"] = val(d.u_bs.state_q)
        o["no_osc_evt"] = val(d.u_seq.no_osc_evt)
        o["cal_fail_evt"] = val(d.u_seq.cal_fail_evt)
        o["timeout_evt"] = val(d.u_seq.timeout_evt)
        o["bs_done"] = val(d.u_bs.done)
        o["bs_count"] = val(d.u_bs.count)
        o["cnt_now"] = val(d.u_bs.cnt_now)
        return o

    async def _loop(self):
        d = self.dut
        while True:
            await RisingEdge(d.clk_ref)
            await Timer(1, unit="ps")
            now = get_sim_time("ps")
            o = self.outputs()
            if self.t0 is None:
                self.t0 = now - 1
                self.plant.start(o["band"], o["ndiv"], max(o["cpc"], 1), o["preset"], o["pfd_en"],
                                 o["fl_en"])
            k = self.plant.cycle
            o["k"] = k
            fb, inw, outl = self.plant.step(o["band"], o["ndiv"], max(o["cpc"], 1), o["preset"],
                                            o["pfd_en"], o["fl_en"], o["bias_en"])
            if self.flags is not None:
                forced = self.flags(k)
                if forced is not None:
                    inw, outl = forced
            o["inw_next"], o["outl_next"] = inw, outl
            self.hist.append(o)
            for t in fb:
                if self.fb_mode == "still" or (self.fb_mode == "single" and self.single_sent):
                    continue
                if self.fb_mode == "single":
                    if o["bs"] != 2:             # the edge lands inside a count's window
                        continue
                    self.single_sent = True
                if self.fb_mode == "stops" and self.single_sent:
                    continue
                if self.fb_mode == "stops" and o["bs"] == 2 and self.stop_at is None:
                    self.stop_at = k + 20        # FB stops 20 cycles into the first count
                if self.stop_at is not None and k >= self.stop_at:
                    self.single_sent = True
                    continue
                ps = max(self.t0 + int(round(t * 1e12)), now + 1)
                w = 500 if self.last_rise is None else max(1, min(2000, (ps - self.last_rise) // 2))
                self.last_rise = ps
                self.fbq.append((ps, 1))
                self.fbq.append((ps + w, 0))
                self.fbev.set()
            # the win cell latches the cycle's flags at its end and holds them over the next
            self.flq.append((self.t0 + (k + 1) * T_PS + T_PS // 2, inw, outl))
            self.flev.set()

    # ---- registers ----
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.reg_addr.value = addr
        d.reg_wdata.value = data
        d.reg_we.value = 1
        await FallingEdge(d.clk_ref)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.reg_addr.value = addr
        await Timer(1, unit="ps")
        return val(d.reg_rdata)

    async def wait_for(self, cond, limit):
        """REF cycles until cond(outputs) holds, None past limit."""
        for n in range(limit):
            await RisingEdge(self.dut.clk_ref)
            await Timer(2, unit="ps")
            if self.hist and cond(self.hist[-1]):
                return n
        return None

    def since(self, k0):
        return [o for o in self.hist if o["k"] >= k0]

    def now_k(self):
        return self.hist[-1]["k"] if self.hist else -1


class Checks:
    """Collects failed checks; the test fails at the end with all of them listed."""

    def __init__(self, log):
        self.log, self.failed = log, []

    def __call__(self, ok, what):
        (self.log.info if ok else self.log.error)("%s: %s" % ("ok" if ok else "FAILED", what))
        if not ok:
            self.failed.append(what)

    def done(self):
        assert not self.failed, "; ".join(self.failed)


async def enable_and_lock(h, ndiv, ctrl=EN | FL | RELOCK, limit=LOCK_LIMIT):
    await h.write(A_N, ndiv)
    k0 = h.now_k()
    await h.write(A_CTRL, ctrl)
    n = await h.wait_for(lambda o: o["lock"] == 1, limit)
    return k0, n


# ---- start-up and lock, every N, three plants; and the crossings' plants ----

async def startup_case(dut, corner, ndiv, times):
    """Start-up and lock: band as band_search.search, CPC as band_search.cpc, injection cut before
    lock, no loss of lock; start-up times appended to the file times."""
    h = Harness(dut, corner)
    c = Checks(h.log)
    await h.start()
    band, seen = band_search.search(h.ring["f_pre"], ndiv)
    judged = band_search.verdict(band, seen)
    code = band_search.cpc(K_DAC, H, band, ndiv)
    k0, n = await enable_and_lock(h, ndiv)
    counts = [(o["k"], o["bs"], o["cnt_now"]) for o in h.since(k0) if o["bs"] == 4]
    h.log.info("%s N = %d: model search %s -> band %d (%s), CPC %d; RTL counts (band search NEXT) %s"
               % (corner, ndiv, seen, band, judged, code, [x[2] for x in counts]))
    c(judged != "calfail", "%s N = %d: band %d counts %d, within %d of %d or an end band judged by "
      "reach" % (corner, ndiv, band, seen[band], band_search.CAL_TOL, band_search.WINDOW))
    c(n is not None, "%s N = %d: lock within %d REF cycles of enable" % (corner, ndiv, LOCK_LIMIT))
    await ClockCycles(dut.clk_ref, 40)
    run = h.since(k0)
    last = run[-1]
    c(last["band"] == band, "%s N = %d: band %s, band_search.search %d" % (corner, ndiv, last["band"], band))
    c(last["cpc"] == code, "%s N = %d: CPC %s, band_search.cpc %d" % (corner, ndiv, last["cpc"], code))
    c(last["ndiv"] == ndiv, "%s N = %d: NDIV %s" % (corner, ndiv, last["ndiv"]))
    lock_k = [o["k"] for o in run if o["lock"] == 1]
    fl_k = [o["k"] for o in run if o["fl_en"] == 1]
    pfd_k = [o["k"] for o in run if o["pfd_en"] == 1]
    c(bool(fl_k) and bool(lock_k) and fl_k[0] >= pfd_k[0] and max(fl_k) < lock_k[0],
      "%s N = %d: FL_EN armed after PFD_EN and cut before LOCK (PFD_EN %s, FL_EN %s..%s, LOCK %s)"
      % (corner, ndiv, pfd_k[:1], fl_k[:1], fl_k[-1:], lock_k[:1]))
    c(all(o["lol"] == 0 for o in run), "%s N = %d: no LOL" % (corner, ndiv))
    c(lock_k and all(o["lock"] == 1 for o in run if o["k"] >= lock_k[0]),
      "%s N = %d: LOCK held 40 cycles" % (corner, ndiv))
    st = await h.read(A_STATUS)
    c(st is not None and st & (S_LOL | S_NOOSC | S_CALFAIL | S_TIMEOUT) == 0 and st & S_LOCK,
      "%s N = %d: STATUS 0x%02x: LOCK, no LOL, NOOSC, CALFAIL, TIMEOUT" % (corner, ndiv, st or 0))
    c(not h.plant.notes, "%s N = %d: every CPC measured (%s)" % (corner, ndiv, h.plant.notes))
    rel_k = [o["k"] for o in run if o["preset"] == 0]
    if lock_k and rel_k and pfd_k:
        with open(times, "a") as fh:      # read by bench/logic.py
            fh.write("%s %d %d %d %d\n" % (corner, ndiv, rel_k[0] - k0, pfd_k[0] - k0, lock_k[0] - k0))
    c.done()


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ndiv=list(range(8, 17)))
async def startup_lock(dut, corner, ndiv):
    """Start-up and lock at the corner plants, every N."""
    await startup_case(dut, corner, ndiv, "startup_times.txt")


@cocotb.test()
@cocotb.parametrize(plant=list(CROSSINGS), ndiv=list(range(8, 17)))
async def startup_crossing(dut, plant, ndiv):
    """Start-up and lock at the plants of supply and temperature crossings (bench/logic.py's
    CROSSINGS), every N."""
    await startup_case(dut, plant, ndiv, "startup_times_crossings.txt")


# ---- manual band, KCUT ----

@cocotb.test()
async def manual_band(dut):
    """CTRL.MAN with BAND = the stand-in's band at tt, N = 12, KCUT = 31: no band search (the
    oscillation check's count only), lock in that band, injection held 31 in-window cycles and cut
    before lock."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    await h.start()
    band, _ = band_search.search(h.ring["f_pre"], 12)
    await h.write(A_BAND, band)
    await h.write(A_KCUT, 31)
    k0, n = await enable_and_lock(h, 12, ctrl=EN | FL | MAN | RELOCK)
    c(n is not None, "locks in the manual band")
    run = h.since(k0)
    counts = sum(o["bs"] == 4 for o in run)
    c(counts == 1, "one count (the oscillation check), no band search (%d)" % counts)
    c(run[-1]["band"] == band and run[-1]["cpc"] == band_search.cpc(K_DAC, H, band, 12),
      "band %s, CPC %s as written and computed" % (run[-1]["band"], run[-1]["cpc"]))
    fl_k = [o["k"] for o in run if o["fl_en"] == 1]
    lock_k = [o["k"] for o in run if o["lock"] == 1]
    c(fl_k and lock_k and len(fl_k) >= 31 and fl_k[-1] < lock_k[0],
      "FL_EN high %d cycles, cut before LOCK" % len(fl_k))
    c.done()


# ---- a target no band reaches ----

@cocotb.test()
async def no_band_reaches(dut):
    """Bands all at half speed on the ss plant (band 7 measured over VCTRL there), N = 16: band 7,
    the fastest, counts slow beyond CAL_TOL and is kept for the loop to judge; no lock, and its
    count at the time-out, V_CTRL at the fast end, still beyond CAL_TOL: calibration fails, four
    tries, halt, no lock."""
    h = Harness(dut, "ss", scale=0.5)
    c = Checks(h.log)
    await h.start()
    await h.write(A_N, 16)
    k0 = h.now_k()
    await h.write(A_CTRL, EN | FL | RELOCK)
    n = await h.wait_for(lambda o: o["seq"] == ST_HALT, 6000)
    c(n is not None, "sequencer halts within 6000 REF cycles")
    await ClockCycles(dut.clk_ref, 600)
    run = h.since(k0)
    fails = sum(o["cal_fail_evt"] == 1 for o in run)
    reach = sum(1 for a, b in zip(run, run[1:]) if a["seq"] != ST_REACH and b["seq"] == ST_REACH)
    c(fails == 4, "four tries fail calibration (%d)" % fails)
    c(reach == 4, "each try a reach count in band 7 at the time-out (%d)" % reach)
    c(all(o["band"] == 7 for o in run if o["seq"] == ST_REACH), "reach counts in band 7")
    c(all(o["seq"] == ST_HALT for o in run[-600:]), "still halted 600 cycles later")
    c(all(o["pfd_en"] == 0 and o["preset"] == 1 for o in run[-600:]), "halted: PFD off, PRESET held")
    c(all(o["lock"] == 0 for o in run), "no lock")
    c(not any(o["timeout_evt"] == 1 for o in run), "no TIMEOUT: the reach counts fail calibration")
    st = await h.read(A_STATUS)
    c(st is not None and st & S_CALFAIL and not st & (S_LOCK | S_TIMEOUT),
      "STATUS 0x%02x: CALFAIL" % (st or 0))
    c.done()


# ---- FB held still, and a single FB edge (F6) ----

async def dead_fb(dut, mode):
    h = Harness(dut, "tt")
    h.fb_mode = mode
    c = Checks(h.log)
    await h.start()
    await h.write(A_N, 16)
    k0 = h.now_k()
    await h.write(A_CTRL, EN | FL | RELOCK)
    await ClockCycles(dut.clk_ref, 700)
    run = h.since(k0)
    evts = sum(o["no_osc_evt"] == 1 for o in run)
    checks = sum(1 for a, b in zip(run, run[1:]) if a["seq"] != ST_OSC and b["seq"] == ST_OSC)
    c(evts >= 3, "%s: no-oscillation flagged at each of the checks (%d)" % (mode, evts))
    c(checks >= 4, "%s: oscillation check retried (%d checks in 700 cycles)" % (mode, checks))
    c(all(o["seq"] in (ST_BIAS, ST_OSC) for o in run[3:]), "%s: never past the check" % mode)
    # no hang: no count waits longer than its 8-cycle handshake
    stuck, longest = 0, 0
    for o in run:
        stuck = stuck + 1 if o["bs"] in (2, 3) else 0
        longest = max(longest, stuck)
    c(longest <= 64 + 8, "%s: longest count with its handshakes %d cycles" % (mode, longest))
    c(all(o["lock"] == 0 and o["pfd_en"] == 0 for o in run), "%s: no lock, PFD off" % mode)
    st = await h.read(A_STATUS)
    c(st is not None and st & S_NOOSC, "%s: STATUS 0x%02x: NOOSC" % (mode, st or 0))
    if mode == "single":
        c(h.single_sent, "single: one FB edge sent, inside the oscillation check's count")
    if mode == "stops":
        c(h.single_sent, "stops: FB stopped inside the oscillation check's count")
    c.done()


@cocotb.test()
async def fb_still(dut):
    """FB held still: no-oscillation flagged, no hang, retries."""
    await dead_fb(dut, "still")


@cocotb.test()
async def fb_single_edge(dut):
    """FB with a single edge: no-oscillation flagged, no hang, retries."""
    await dead_fb(dut, "single")


@cocotb.test()
async def fb_stops(dut):
    """FB that stops 20 cycles into the oscillation check's count (the handshake's stop side):
    no-oscillation flagged, no hang, retries."""
    await dead_fb(dut, "stops")


# ---- PFD held off (F2) ----

@cocotb.test()
async def pfd_off(dut):
    """PFD off for 300 REF cycles with INW and OUTL forced high (a window cell that read a zero-width
    pulse as in-window): no lock, no LOL, no injection; then the loop locks."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    await h.start()
    await h.write(A_N, 16)
    k0 = h.now_k()
    h.flags = lambda k: (True, True) if k < k0 + 300 else None
    await h.write(A_CTRL, EN | FL | RELOCK)
    await ClockCycles(dut.clk_ref, 300)
    run = h.since(k0)
    c(all(o["pfd_en"] == 0 for o in run), "PFD off over the 300 cycles")
    c(all(o["lock"] == 0 and o["lol"] == 0 and o["fl_en"] == 0 for o in run),
      "no LOCK, no LOL, no FL_EN over the 300 cycles")
    st = await h.read(A_STATUS)
    c(st is not None and st & (S_LOCK | S_LOL) == 0, "STATUS 0x%02x: no LOCK, no LOL" % (st or 0))
    h.flags = None
    n = await h.wait_for(lambda o: o["lock"] == 1, LOCK_LIMIT)
    c(n is not None, "locks once the flags come from the plant")
    c(all(o["lol"] == 0 for o in h.since(k0)), "no LOL in pull-in")
    c.done()


# ---- loss of lock and re-lock ----

@cocotb.test()
async def loss_of_lock(dut):
    """Locked at tt, N = 16. Without auto re-lock: 3 OUTL cycles keep lock, 4 raise LOL, injection
    re-armed, lock again from where the loop is. With auto re-lock: a 1 ns REF phase step in the
    plant gives LOL and start-up reruns with band search, then lock."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    await h.start()
    k0, n = await enable_and_lock(h, 16, ctrl=EN | FL)
    c(n is not None, "locks (auto re-lock off)")
    await ClockCycles(dut.clk_ref, 10)
    for runlen in (3, 4):
        ka = h.now_k() + 1
        h.flags = lambda k, ka=ka, r=runlen: (False, True) if ka <= k < ka + r else None
        await ClockCycles(dut.clk_ref, runlen + 8)
        h.flags = None
        seg = h.since(ka)
        if runlen == 3:
            c(all(o["lock"] == 1 and o["lol"] == 0 for o in seg), "3 OUTL cycles: lock kept")
        else:
            c(any(o["lol"] == 1 for o in seg) and seg[-1]["lock"] == 0, "4 OUTL cycles: LOL, LOCK low")
            c(any(o["fl_en"] == 1 for o in seg), "4 OUTL cycles: FL_EN re-armed")
            c(all(o["seq"] == ST_RUN for o in seg), "no auto re-lock: no start-up rerun")
    kb = h.now_k()
    n = await h.wait_for(lambda o: o["lock"] == 1, 300)
    c(n is not None, "re-locks from where the loop is (%s cycles)" % n)
    c(all(o["seq"] == ST_RUN for o in h.since(kb)), "in RUN throughout")
    st = await h.read(A_STATUS)
    c(st is not None and st & S_LOL and st & S_LOCK, "STATUS 0x%02x: LOL sticky, LOCK" % (st or 0))
    await h.write(A_STATUS, S_LOL)
    # auto re-lock, loss of lock from the plant
    await h.write(A_CTRL, EN | FL | RELOCK)
    await ClockCycles(dut.clk_ref, 20)
    band0 = h.hist[-1]["band"]
    kc = h.now_k()
    h.plant.jump(2.0e-9)
    n = await h.wait_for(lambda o: o["lol"] == 1, 100)
    c(n is not None, "2 ns REF step: LOL (%s cycles)" % n)
    seg = h.since(kc)
    c(seg and sum(o["outl_next"] for o in seg) >= 4, "plant's OUTL high for 4 cycles or more")
    n = await h.wait_for(lambda o: o["lock"] == 1, LOCK_LIMIT)
    seg = h.since(kc)
    c(any(o["seq"] == ST_SEARCH for o in seg) and any(o["preset"] == 1 for o in seg),
      "auto re-lock: start-up rerun with preset and band search")
    c(n is not None, "locks again")
    c(h.hist[-1]["band"] == band0, "same band after re-lock (%s, %s)" % (h.hist[-1]["band"], band0))
    c.done()


# ---- acquisition time-out ----

@cocotb.test()
async def acquisition_timeout(dut):
    """INW held low after the PFD's enable: no lock, time-out flagged after 512 REF cycles, start-up
    rerun; with the flags back, lock."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    await h.start()
    await h.write(A_N, 12)
    k0 = h.now_k()
    h.flags = lambda k: (False, True)
    await h.write(A_CTRL, EN | FL | RELOCK)
    n = await h.wait_for(lambda o: o["timeout_evt"] == 1, 2000)
    c(n is not None, "time-out within 2000 cycles of enable")
    await ClockCycles(dut.clk_ref, 4)
    run = h.since(k0)
    pfd = [o["k"] for o in run if o["pfd_en"] == 1]
    c(pfd and 510 <= len(pfd) <= 514, "PFD enabled for %d cycles before the time-out" % len(pfd))
    c(run[-1]["pfd_en"] == 0 and run[-1]["seq"] in (ST_BIAS, ST_OSC), "start-up rerun")
    c(all(o["lock"] == 0 for o in run), "no lock")
    st = await h.read(A_STATUS)
    c(st is not None and st & S_TIMEOUT, "STATUS 0x%02x: TIMEOUT" % (st or 0))
    h.flags = None
    n = await h.wait_for(lambda o: o["lock"] == 1, LOCK_LIMIT)
    c(n is not None, "locks on the rerun")
    c.done()


# ---- registers ----

@cocotb.test()
async def registers(dut):
    """Refused writes (each range): STATUS.REFUSED, old value kept; accepted writes read back; a
    write of N, BAND or H while enabled restarts acquisition, a refused one does not."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    await h.start()
    dut_r = dut.u_regs
    reset = {A_CTRL: 0x0A, A_N: 16, A_KCUT: 8}
    for a, v in reset.items():
        got = await h.read(a)
        c(got == v, "reset value of 0x%x: 0x%02x (0x%02x)" % (a, got or 0, v))
    for b in range(8):
        got = await h.read(A_H0 + b)
        c(got == int(round(H[b] * 100)), "reset H%d = %s" % (b, got))

    async def refused(addr, data, reg):
        await h.write(A_STATUS, W1C_ALL)
        old = reg()
        await h.write(addr, data)
        st = await h.read(A_STATUS)
        c(st is not None and st & S_REFUSED and reg() == old,
          "write 0x%02x to 0x%x refused, flagged (STATUS 0x%02x), old value %s kept"
          % (data, addr, st or 0, old))

    async def accepted(addr, data, reg):
        await h.write(A_STATUS, W1C_ALL)
        await h.write(addr, data)
        st = await h.read(A_STATUS)
        c(st is not None and not st & S_REFUSED and reg() == data,
          "write 0x%02x to 0x%x accepted (STATUS 0x%02x)" % (data, addr, st or 0))
    n_reg = lambda: val(dut_r.ndiv)
    for v in (0, 7, 17, 31, 255):
        await refused(A_N, v, n_reg)
    for v in (8, 13, 16):
        await accepted(A_N, v, n_reg)
    band_reg = lambda: val(dut_r.band_set)
    for v in (8, 255):
        await refused(A_BAND, v, band_reg)
    for v in (0, 7, 3):
        await accepted(A_BAND, v, band_reg)
    kcut_reg = lambda: val(dut_r.kcut)
    for v in (0, 32, 255):
        await refused(A_KCUT, v, kcut_reg)
    for v in (1, 31, 8):
        await accepted(A_KCUT, v, kcut_reg)
    for b in range(8):
        hreg = lambda b=b: val(dut_r.h_q[b])
        await refused(A_H0 + b, 0, hreg)
    await accepted(A_H0 + 2, 255, lambda: val(dut_r.h_q[2]))
    await accepted(A_H0 + 2, 1, lambda: val(dut_r.h_q[2]))
    await accepted(A_H0 + 2, int(round(H[2] * 100)), lambda: val(dut_r.h_q[2]))
    for a in (5, 6, 7):
        await h.write(A_STATUS, W1C_ALL)
        await h.write(a, 0x55)
        st = await h.read(A_STATUS)
        c(st is not None and st & S_REFUSED, "write to unused 0x%x refused (0x%02x)" % (a, st or 0))
    await h.write(A_STATUS, W1C_ALL)
    st = await h.read(A_STATUS)
    c(st == 0, "STATUS cleared by writing ones (0x%02x)" % (st or 0))
    # restarts while enabled
    await h.write(A_N, 16)
    await h.write(A_CTRL, EN | FL | RELOCK)
    for what, addr, data in (("N", A_N, 16), ("BAND", A_BAND, 5), ("H5", A_H0 + 5, int(round(H[5] * 100))),
                             ("refused N", A_N, 20)):
        n = await h.wait_for(lambda o: o["pfd_en"] == 1, LOCK_LIMIT)
        c(n is not None, "PFD enabled before the write of %s" % what)
        await ClockCycles(dut.clk_ref, 5)
        kw = h.now_k()
        await h.write(addr, data)
        await ClockCycles(dut.clk_ref, 4)
        seg = h.since(kw)
        restarted = any(o["seq"] == ST_BIAS for o in seg) and seg[-1]["pfd_en"] == 0
        if what.startswith("refused"):
            c(not restarted and seg[-1]["pfd_en"] == 1, "refused write of N while enabled: no restart")
        else:
            c(restarted, "write of %s while enabled restarts acquisition" % what)
    c.done()


# ---- reset ----

@cocotb.test()
async def reset_outputs(dut):
    """During and after reset, and again after a reset in mid band search, no output is X or Z; the
    outputs take their reset levels at once, the registers theirs within three REF edges."""
    h = Harness(dut, "tt")
    c = Checks(h.log)
    d = dut
    await h.reset_in()
    await Timer(10, unit="ps")
    bad = [k for k in OUTPUTS if val(getattr(d, k)) is None]
    c(not bad, "in reset: outputs with X or Z: %s" % bad)
    await Timer(2 * T_PS, unit="ps")
    d.rst_n.value = 1
    h.t0 = None
    h.run_plant()
    worst = []
    for addr in range(16):
        d.reg_addr.value = addr
        await RisingEdge(d.clk_ref)
        await Timer(1, unit="ps")
        worst += [(addr, k) for k in OUTPUTS if val(getattr(d, k)) is None]
    c(not worst, "after reset, each address read: outputs with X or Z: %s" % worst[:6])
    o = h.outputs()
    c(o["bias_en"] == 0 and o["preset"] == 1 and o["pfd_en"] == 0 and o["fl_en"] == 0
      and o["lock"] == 0 and o["lol"] == 0 and o["ndiv"] == 16,
      "reset levels: BIAS_EN 0, PRESET 1, PFD_EN 0, FL_EN 0, LOCK 0, LOL 0, NDIV 16")
    await h.write(A_CTRL, EN | FL | RELOCK)
    n = await h.wait_for(lambda o: o["seq"] == ST_SEARCH, 400)
    c(n is not None, "band search reached")
    await ClockCycles(d.clk_ref, 30)
    await FallingEdge(d.clk_ref)
    d.rst_n.value = 0
    await Timer(10, unit="ps")
    bad = [k for k in OUTPUTS if val(getattr(d, k)) is None]
    o = h.outputs()
    c(not bad and o["bias_en"] == 0 and o["preset"] == 1 and o["pfd_en"] == 0,
      "reset in band search: outputs at once at their reset levels (X or Z: %s)" % bad)
    # the registers' reset is synchronous, through the reset's two-flop synchroniser
    await ClockCycles(d.clk_ref, 3)
    await Timer(1, unit="ps")
    bad = [k for k in OUTPUTS if val(getattr(d, k)) is None]
    o = h.outputs()
    c(not bad and o["bias_en"] == 0 and o["preset"] == 1 and o["pfd_en"] == 0 and o["seq"] == ST_OFF,
      "reset in band search, three REF edges on: defined outputs, sequencer off (X or Z: %s)" % bad)
    await FallingEdge(d.clk_ref)
    d.rst_n.value = 1
    for _ in range(64):
        await RisingEdge(d.clk_ref)
        await Timer(1, unit="ps")
        bad = [k for k in OUTPUTS if val(getattr(d, k)) is None]
        if bad:
            break
    c(not bad, "64 cycles after the second reset: outputs with X or Z: %s" % bad)
    c.done()

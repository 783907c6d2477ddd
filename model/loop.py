"""Sampled loop model of the Godwit-clock PLL, advanced from edge to edge in closed form."""
import bisect
import math
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

TWO_PI = 2.0 * math.pi
CURRENTS = ("i_up", "i_dn", "i2_up", "i2_dn", "il_up", "il_dn", "il2_up", "il2_dn")


@dataclass
class Loop:
    ndiv: int
    c1: float
    c2: float
    gm_b: float
    i_up: Callable[[float], float]
    i_dn: Callable[[float], float]
    i2_up: Callable[[float], float]
    i2_dn: Callable[[float], float]
    il_up: Callable[[float], float]
    il_dn: Callable[[float], float]
    il2_up: Callable[[float], float]
    il2_dn: Callable[[float], float]
    ring_f: Callable[[float, float], float]
    dvbp_window: tuple
    t_rst: float
    t_win: float
    f_div_max: float
    v_match: tuple
    f_ref: float = 250e6
    kcut: int = 8
    lock_count: int = 32

    def __post_init__(self):
        _validate(self)


@dataclass
class Run:
    t_ref: np.ndarray          # s, REF edge k
    err: np.ndarray            # s, FB minus REF of the pulse REF edge k fell in (nan: unresolved)
    vctrl: np.ndarray          # V, at REF edge k
    dvbp_peak: np.ndarray      # V, signed largest excursion in cycle k
    fl_en: np.ndarray          # FL_EN during cycle k
    inwin: np.ndarray          # INW latched for cycle k
    over_range: np.ndarray     # ring above f_div_max in cycle k
    lock_cycle: Optional[int]  # cycle that completed lock_count in-window cycles
    cut_cycle: Optional[int]   # cycle that completed kcut in-window cycles
    outl: np.ndarray = None    # OUTL latched for cycle k
    f_ring: np.ndarray = None  # Hz, ring at REF edge k
    t_fb: np.ndarray = None    # s, every FB edge
    lol_cycle: Optional[int] = None
    lock_s: Optional[float] = None  # s, lock flag after REF edge 0


# ---- validation ------------------------------------------------------------------------------

def _finite(name, x, positive=False, nonneg=False):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)):
        raise ValueError("Loop.%s = %r: not a number" % (name, x))
    if not math.isfinite(x):
        raise ValueError("Loop.%s = %r: not a finite number (a garbled measurement?)" % (name, x))
    if positive and not x > 0:
        raise ValueError("Loop.%s = %r: must be positive" % (name, x))
    if nonneg and x < 0:
        raise ValueError("Loop.%s = %r: must not be negative" % (name, x))


def _pair(name, x):
    if not isinstance(x, (tuple, list)) or len(x) != 2:
        raise ValueError("Loop.%s = %r: must be a (lo, hi) pair" % (name, x))
    for i, xi in enumerate(x):
        _finite("%s[%d]" % (name, i), xi)
    if not x[0] < x[1]:
        raise ValueError("Loop.%s = %r: lo must be below hi" % (name, x))


def _probe(name, fn, *args):
    try:
        y = float(fn(*args))
    except Exception as e:  # a table that can't be read at its own range
        raise ValueError("Loop.%s%r raised %s: %s" % (name, args, type(e).__name__, e))
    if not math.isfinite(y):
        raise ValueError("Loop.%s%r = %r: not finite (a garbled measurement?)" % (name, args, y))
    return y


def _validate(lp):
    if isinstance(lp.ndiv, bool) or not isinstance(lp.ndiv, (int, np.integer)) \
            or not 8 <= lp.ndiv <= 16:
        raise ValueError("Loop.ndiv = %r: must be an integer 8..16" % (lp.ndiv,))
    for name in ("c1", "c2", "gm_b", "t_win", "f_div_max", "f_ref"):
        _finite(name, getattr(lp, name), positive=True)
    _finite("t_rst", lp.t_rst, nonneg=True)
    _pair("dvbp_window", lp.dvbp_window)
    _pair("v_match", lp.v_match)
    if not lp.dvbp_window[0] <= 0.0 <= lp.dvbp_window[1]:
        raise ValueError("Loop.dvbp_window = %r: must hold 0 (the replica level)"
                         % (lp.dvbp_window,))
    for name in ("kcut", "lock_count"):
        x = getattr(lp, name)
        if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or x < 1:
            raise ValueError("Loop.%s = %r: must be a positive integer" % (name, x))
    if lp.kcut > lp.lock_count:
        raise ValueError("Loop.kcut = %d exceeds lock_count = %d" % (lp.kcut, lp.lock_count))
    for name in CURRENTS + ("ring_f",):
        fn = getattr(lp, name)
        if not callable(fn):
            raise ValueError("Loop.%s = %r is not callable (%s)" % (name, fn, type(fn).__name__))
    lo, hi = lp.v_match
    for v in (lo, 0.5 * (lo + hi), hi):
        for name in CURRENTS:
            _probe(name, getattr(lp, name), v)
        for d in (lp.dvbp_window[0], 0.0, lp.dvbp_window[1]):
            _probe("ring_f", lp.ring_f, v, d)
    if not _probe("ring_f", lp.ring_f, 0.5 * (lo + hi), 0.0) > 0:
        raise ValueError("Loop.ring_f: no oscillation at the middle of v_match")


# ---- loop equations ------------------------------------------------------------------------

def gains(loop, vctrl, dv=1e-3):
    """K_V and K_VBP in Hz/V, positive when a lower voltage speeds the ring."""
    f = loop.ring_f
    k_v = -(f(vctrl + dv, 0.0) - f(vctrl - dv, 0.0)) / (2 * dv)
    k_vbp = -(f(vctrl, dv) - f(vctrl, -dv)) / (2 * dv)
    return float(k_v), float(k_vbp)


def wn_squared(i_cp1, k_v, n, c1):
    return i_cp1 * k_v / (n * c1)                   # wN^2 = I_CP1 K_V / (N C1)


def zeta_wn(i_cp2, k_vbp, n, gm_b):
    return i_cp2 * k_vbp / (2 * n * gm_b)           # zeta wN = I_CP2 K_VBP / (2 N gm_b)


def limit_sum(zeta, x):
    return 2 * math.pi * zeta * x + math.pi ** 2 * x ** 2   # < 1, x = fN/fref


def closed_form(loop, vctrl, inject=False, dv=1e-3):
    """fN, zeta and the sampled-loop limit from the architecture's loop equations at vctrl."""
    k_v, k_vbp = gains(loop, vctrl, dv)
    i_cp1 = 0.5 * (loop.i_up(vctrl) + loop.i_dn(vctrl))
    i_cp2 = 0.5 * (loop.i2_up(vctrl) + loop.i2_dn(vctrl))
    m1 = m2 = 1.0
    if inject:
        # both paths grow by I_LOCK, I_LOCK2 (F1)
        i_l1 = 0.5 * (loop.il_up(vctrl) + loop.il_dn(vctrl))
        i_l2 = 0.5 * (loop.il2_up(vctrl) + loop.il2_dn(vctrl))
        m1 = 1 + i_l1 / i_cp1 if i_cp1 else math.inf
        m2 = 1 + i_l2 / i_cp2 if i_cp2 else math.inf
        i_cp1, i_cp2 = i_cp1 + i_l1, i_cp2 + i_l2
    w2 = wn_squared(i_cp1, k_v, loop.ndiv, loop.c1)
    if not w2 > 0:
        raise ValueError("closed_form: I_CP1*K_V = %.3g*%.3g is not positive at VCTRL = %.4g V:"
                         " the integral path feeds back positively" % (i_cp1, k_v, vctrl))
    wn = math.sqrt(w2)
    zeta = zeta_wn(i_cp2, k_vbp, loop.ndiv, loop.gm_b) / wn
    fn = wn / TWO_PI
    x = fn / loop.f_ref
    ls = limit_sum(zeta, x)
    return dict(fn_hz=fn, zeta=zeta, k_v=k_v, k_vbp=k_vbp, i_cp1=i_cp1, i_cp2=i_cp2,
                r_eq=2 * zeta / (loop.c1 * wn),     # R of a plain filter: zeta = (R/2) C1 wN
                limit_sum=ls, past_limit=not ls < 1.0, x=x, m1=m1, m2=m2,
                p2_hz=loop.gm_b / (TWO_PI * loop.c2))


def within_limit(loop, vctrl, inject, who):
    """ValueError for a loop at or past the sampled-loop limit at vctrl: its continuous-time
    fN and zeta no longer describe it, and a sampled run may swing or lock by chance (L10).
    closed_form raises for a loop with no type-II closed form there."""
    cf = closed_form(loop, vctrl, inject=inject)
    if cf["past_limit"]:
        raise ValueError("%s: limit sum 2 pi zeta x + pi^2 x^2 = %.3g at VCTRL = %.4g V (zeta"
                         " %.3g, x = fN/fref = %.3g in closed form%s) is at least 1: past the"
                         " sampled-loop limit 2 pi zeta x + pi^2 x^2 < 1"
                         % (who, cf["limit_sum"], vctrl, cf["zeta"], cf["x"],
                            ", injecting" if inject else ""))
    return cf


def lock_point(loop, f_off=0.0):
    """VCTRL in v_match where the ring (dvbp 0, plus f_off) runs at N fref; None if the band
    does not reach it there. The ring is taken monotonic in VCTRL over v_match."""
    target = loop.ndiv * loop.f_ref
    lo, hi = loop.v_match
    g_lo = loop.ring_f(lo, 0.0) + f_off - target
    g_hi = loop.ring_f(hi, 0.0) + f_off - target
    if g_lo * g_hi > 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        g = loop.ring_f(mid, 0.0) + f_off - target
        if (g > 0) == (g_lo > 0):
            lo, g_lo = mid, g
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _judged(loop, vctrl):
    """I_CP1 K_V > 0 at vctrl: a type-II loop whose limit can be judged (an open or sign-swapped
    loop is simulated as it is)."""
    return 0.5 * (loop.i_up(vctrl) + loop.i_dn(vctrl)) * gains(loop, vctrl)[0] > 0


def loop_within_limit(loop, v_start, inject, who, f_off=0.0):
    """within_limit at the start and at the lock point (found from f_off): both ends of an
    acquisition; a point with no type-II loop is not judged."""
    v_l = lock_point(loop, f_off)
    for v, at in ((v_start, ""), (v_l, " (lock point)")):
        if v is not None and _judged(loop, v):
            within_limit(loop, v, inject, who + at)


# ---- one piece: constant currents, VCTRL ramp, VBP exponential ------------------------------

class _Piece:
    """Ring phase over [0, h] with ring_f linear in VCTRL and quadratic in dvbp."""
    __slots__ = ("f0", "a1", "fd", "fdd", "dd", "tau", "expo")

    def __init__(self, f, fa, v, s, d, d_inf, tau, expo, h, f_off, fx0=0.0, fx1=0.0):
        self.f0 = fa + f_off + fx0                   # fx0 + fx1 t: the disturbance f_x
        self.a1 = fx1                                # df/dt from f_x and the VCTRL ramp
        if s != 0.0 and h > 0.0:
            self.a1 += (f(v + s * h, d) - fa) / h
        self.fd = self.fdd = 0.0
        self.dd = d_inf - d if expo else 0.0
        self.tau = tau
        self.expo = expo and h > 0.0
        if self.expo:
            x = self.dd * (-math.expm1(-h / tau))    # dvbp(h) - dvbp(0)
            if abs(x) > 1e-12:
                fm, fb = f(v, d + 0.5 * x), f(v, d + x)
                self.fdd = 2.0 * (fb - 2.0 * fm + fa) / (x * x)
                self.fd = (4.0 * fm - 3.0 * fa - fb) / x
            else:
                self.expo = False
        if not (math.isfinite(self.f0) and math.isfinite(self.a1) and math.isfinite(self.fd)
                and math.isfinite(self.fdd)):
            raise ValueError("ring_f is not finite near VCTRL = %.4g V, dvbp = %.4g V" % (v, d))

    def phase(self, t):
        ph = self.f0 * t + 0.5 * self.a1 * t * t
        if self.expo:
            u = t / self.tau
            g = -math.expm1(-u)                      # 1 - exp(-t/tau)
            d1 = self.tau * (u - g)                  # int (1 - E) dt
            d2 = self.tau * (u - 2.0 * g + 0.5 * g * (2.0 - g))   # int (1 - E)^2 dt
            ph += self.fd * self.dd * d1 + self.fdd * self.dd * self.dd * d2
        return ph

    def freq(self, t):
        fq = self.f0 + self.a1 * t
        if self.expo:
            x = self.dd * (-math.expm1(-t / self.tau))
            fq += self.fd * x + self.fdd * x * x
        return fq

    def solve(self, target, h):
        """Time in [0, h] where the phase reaches target (phase(h) >= target)."""
        lo, hi = 0.0, h
        t = min(h, max(0.0, target / self.f0)) if self.f0 > 0 else 0.5 * h
        for _ in range(60):
            g = self.phase(t) - target
            if g > 0:
                hi = t
            else:
                lo = t
            fq = self.freq(t)
            tn = t - g / fq if fq > 0 else 0.5 * (lo + hi)
            if not lo < tn < hi:
                tn = 0.5 * (lo + hi)
            if abs(tn - t) < 1e-18 or hi - lo < 1e-18:
                return tn
            t = tn
        return t


# ---- the sampled loop ------------------------------------------------------------------------

def simulate(loop, vctrl0, err0, cycles, fl_en=True, dvbp0=0.0, f0=None, ref_offsets=None,
             hold=3, t_lol=None, lol_count=4, stop_at_lock=False, max_piece=None, v_rails=None,
             t_tol=5e-15, f_x=None, start_locked=False):
    """Loop from the PFD's enable over `cycles` REF cycles, event to event. fl_en: the fast-lock
    enable (FL_EN armed at the start and again at a loss of lock). f_x: (t, Hz), a disturbance
    added to the ring's frequency, linear between its points and held beyond them. start_locked:
    lock_detect starts in its locked state with injection cut (the PFD enabled long before)."""
    ev = events(loop, vctrl0, err0, cycles, fl_en, dvbp0, f0, ref_offsets, hold, t_lol,
                lol_count, stop_at_lock, max_piece, v_rails, t_tol, f_x, start_locked)
    try:
        while True:
            next(ev)
    except StopIteration as stop:
        return stop.value


class Control:
    """The logic's outputs for the stepping form of the loop (events with ctl): the loop of the
    present band, N and CPC, PFD_EN, PRESET (VCTRL held at v_pre, no VCTRL ramp) and FL_EN. Read
    after each REF edge; FL_EN and the window flags then follow the logic, not lock_detect's
    stand-in, and EN = 0 forces INW = OUTL = 0 (F2)."""

    def __init__(self, loop, v_pre, pfd_en=False, preset=True, fl_en=False):
        self.loop, self.v_pre = loop, float(v_pre)
        self.pfd_en, self.preset, self.fl_en = bool(pfd_en), bool(preset), bool(fl_en)
        self.k = 0                 # REF edges done
        self.rec = None            # the run's records, filled by events


def events(loop, vctrl0, err0, cycles, fl_en=True, dvbp0=0.0, f0=None, ref_offsets=None,
           hold=3, t_lol=None, lol_count=4, stop_at_lock=False, max_piece=None, v_rails=None,
           t_tol=5e-15, f_x=None, start_locked=False, ctl=None):
    """simulate's event loop as a generator; returns its Run. With ctl (a Control) it yields after
    each REF edge and takes the loop, PFD_EN, PRESET and FL_EN from ctl for the next cycle."""
    lp = loop if ctl is None else ctl.loop
    T = 1.0 / lp.f_ref
    N = lp.ndiv
    tau = lp.c2 / lp.gm_b
    dlo, dhi = lp.dvbp_window
    t_lol_arg = t_lol
    t_lol = 3.0 * lp.t_win if t_lol is None else t_lol
    max_piece = 0.125 * T if max_piece is None else max_piece
    ring_f = lp.ring_f
    pfd = True if ctl is None else ctl.pfd_en
    held = False if ctl is None else ctl.preset
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise ValueError("simulate: cycles = %r must be a positive integer" % (cycles,))
    if not (math.isfinite(vctrl0) and math.isfinite(err0) and math.isfinite(dvbp0)):
        raise ValueError("simulate: vctrl0, err0, dvbp0 must be finite")

    # REF edges; the last offset holds
    offs = np.zeros(cycles + 1)
    if ref_offsets is not None:
        ro = np.asarray(ref_offsets, float)
        if ro.size == 0 or not np.all(np.isfinite(ro)):
            raise ValueError("simulate: ref_offsets must be finite numbers")
        n = min(ro.size, cycles + 1)
        offs[:n] = ro[:n]
        offs[n:] = ro[n - 1]
    t_ref = np.arange(cycles + 1) * T + offs

    v = float(vctrl0)
    d = min(max(float(dvbp0), dlo), dhi)
    f_off = 0.0 if f0 is None else float(f0) - ring_f(v, d)   # offset held all run
    if ctl is None:
        loop_within_limit(lp, v, bool(fl_en), "simulate", f_off)
    closed = set()                 # (loop, injecting) pairs checked against the limit (ctl)

    # records
    err = np.full(cycles, np.nan)
    vrec = np.full(cycles, np.nan)
    dpk = np.zeros(cycles)
    frec = np.full(cycles, np.nan)
    flrec = np.zeros(cycles, bool)
    inw = np.zeros(cycles, bool)
    outl = np.zeros(cycles, bool)
    over = np.zeros(cycles, bool)
    paired = np.zeros(cycles, bool)
    enrec = np.ones(cycles, bool)      # PFD enabled in cycle k
    t_fb = []
    if ctl is not None:
        enrec[0] = pfd
        ctl.rec = dict(t_ref=t_ref, err=err, inw=inw, outl=outl, t_fb=t_fb, vctrl=vrec,
                       f_ring=frec, over=over, en=enrec)

    # PFD: UP, DN flops; a single-sided pulse has a lead time; reset t_rst after both
    up = dn = False
    lead = None                   # time UP (or DN) rose alone
    t_reset = math.inf            # end of the reset
    fb_pulse = None               # FB edge of the pulse in progress
    pending = []                  # REF edges waiting for an FB edge
    # f_x: ring frequency disturbance, piecewise linear in time
    if f_x is not None:
        fx_t = [float(x) for x in f_x[0]]
        fx_f = [float(x) for x in f_x[1]]
        if len(fx_t) < 1 or len(fx_t) != len(fx_f) or any(b <= a for a, b in zip(fx_t, fx_t[1:])) \
                or not all(math.isfinite(x) for x in fx_t + fx_f):
            raise ValueError("simulate: f_x must be (t, Hz) of finite values, t rising")

    def fx_at(tx):
        """f_x's value and slope at tx, and its next point after tx."""
        if f_x is None:
            return 0.0, 0.0, math.inf
        j = bisect.bisect_right(fx_t, tx)
        if j == 0:
            return fx_f[0], 0.0, fx_t[0]
        if j == len(fx_t):
            return fx_f[-1], 0.0, math.inf
        b = (fx_f[j] - fx_f[j - 1]) / (fx_t[j] - fx_t[j - 1])
        return fx_f[j - 1] + b * (tx - fx_t[j - 1]), b, fx_t[j]

    # lock_detect stand-in
    locked = bool(start_locked)
    armed = bool(fl_en) and not locked
    if ctl is not None:
        armed = ctl.fl_en
        if held:
            v = ctl.v_pre
    hold = 0 if locked else hold
    cnt = ocnt = 0
    lock_cycle = cut_cycle = lol_cycle = None
    lock_s = None
    # ring and divider
    t_fb_first = t_ref[0] + float(err0)
    phi = 0.0                     # ring cycles since the last FB edge
    first_done = False

    def pump(vx, up, dn, spu, spd):
        """Net currents into VCTRL and VBP (UP sinks, DN sources)."""
        i1 = i2 = 0.0
        if up:
            i1 -= lp.i_up(vx)
            i2 -= lp.i2_up(vx)
        if dn:
            i1 += lp.i_dn(vx)
            i2 += lp.i2_dn(vx)
        if spu:
            i1 -= lp.il_up(vx)
            i2 -= lp.il2_up(vx)
        if spd:
            i1 += lp.il_dn(vx)
            i2 += lp.il2_dn(vx)
        if not (math.isfinite(i1) and math.isfinite(i2)):
            raise ValueError("pump current not finite at VCTRL = %.4g V" % vx)
        return i1, i2

    def finalize(c):
        nonlocal cnt, ocnt, locked, armed, lock_cycle, cut_cycle, lol_cycle
        e = err[c]
        inw[c] = paired[c] and abs(e) < lp.t_win
        outl[c] = not (paired[c] and abs(e) <= t_lol)
        if ctl is not None:                           # the logic counts (F2: EN = 0, no flags)
            inw[c] = inw[c] and enrec[c]
            outl[c] = outl[c] and enrec[c]
            return
        if c < hold:                                  # counters clear after enable
            cnt = ocnt = 0
        elif not locked:                              # acquiring counts INW
            cnt = cnt + 1 if inw[c] else 0
            if cnt >= lp.kcut and armed:
                armed = False
                if cut_cycle is None:
                    cut_cycle = c
            if cnt >= lp.lock_count:
                locked, ocnt = True, 0
                if lock_cycle is None:
                    lock_cycle = c
        else:                                         # locked counts OUTL
            ocnt = ocnt + 1 if outl[c] else 0
            if ocnt >= lol_count:
                locked, cnt = False, 0
                armed = bool(fl_en)
                if lol_cycle is None:
                    lol_cycle = c

    t = min(t_ref[0], t_fb_first)
    k = 0                          # next REF edge
    t_end = t_ref[cycles]
    done = cycles
    stalls = 0
    while True:
        c = max(k - 1, 0)          # cycle in progress
        # next fixed event
        t_b = min(t_end, t_reset)
        if k < cycles:
            t_b = min(t_b, t_ref[k])
        if not first_done:
            t_b = min(t_b, t_fb_first)
        fx0, fx1, t_fx = fx_at(t)
        t_b = min(t_b, t_fx)                          # f_x linear inside a piece
        single = (up != dn) and lead is not None
        inj_on = armed and single and t >= lead + lp.t_win
        if armed and single and not inj_on:
            t_b = min(t_b, lead + lp.t_win)
        spu = inj_on and up and not dn
        spd = inj_on and dn and not up
        i1, i2 = pump(v, up, dn, spu, spd)
        if i1 != 0.0 or i2 != 0.0:
            t_b = min(t_b, t + max_piece)
            # currents at the piece's middle VCTRL
            i1, i2 = pump(v + 0.5 * (t_b - t) * i1 / lp.c1, up, dn, spu, spd)
        s = 0.0 if held else i1 / lp.c1               # VCTRL ramp; PRESET holds it
        d_inf = i2 / lp.gm_b                          # VBP's target
        # VBP held inside the window
        expo = not ((d >= dhi and d_inf >= dhi) or (d <= dlo and d_inf <= dlo) or d == d_inf)
        edge = None
        if expo and (d_inf > dhi or d_inf < dlo):
            e_w = dhi if d_inf > dhi else dlo
            t_hit = t + tau * math.log((d - d_inf) / (e_w - d_inf))
            if t_hit <= t_b:
                t_b, edge = t_hit, e_w
        h = max(t_b - t, 0.0)
        fa = ring_f(v, d)
        pc = _Piece(ring_f, fa, v, s, d, d_inf, tau, expo, h, f_off, fx0, fx1)
        # halve where ring_f bends (band ends, table nodes) until the midpoint agrees
        for _ in range(30):
            if h <= 1e-15 or not (expo or s != 0.0):
                break
            hm = 0.5 * h
            dm = d_inf + (d - d_inf) * math.exp(-hm / tau) if expo else d
            fm = ring_f(v + s * hm, dm) + f_off + fx0 + fx1 * hm
            if abs(pc.freq(hm) - fm) * h <= 1.5 * t_tol * max(abs(fm), 1.0):
                break
            h, t_b, edge = hm, t + hm, None
            pc = _Piece(ring_f, fa, v, s, d, d_inf, tau, expo, h, f_off, fx0, fx1)
        # FB edge inside the piece
        fb_now = False
        if not first_done:
            fb_now = t_b >= t_fb_first
        elif h > 0.0:
            ph = pc.phase(h)
            if phi + ph >= N:
                h = pc.solve(N - phi, h)
                t_b = t + h
                fb_now = True
                edge = None
            else:
                phi += ph
        # advance to t_b
        v += s * h
        if v_rails is not None:
            v = min(max(v, v_rails[0]), v_rails[1])   # pump out of headroom
        if edge is not None:
            d = edge                                  # clamp reached
        elif expo:
            d = min(max(d_inf + (d - d_inf) * math.exp(-h / tau), dlo), dhi)
        fq = pc.freq(h)
        stalls = stalls + 1 if t_b <= t else 0
        if stalls > 100:
            raise RuntimeError("simulate: no progress at t = %.6g s" % t)
        t = t_b
        if fq > lp.f_div_max or pc.f0 > lp.f_div_max:
            over[c] = True
        if abs(d) > abs(dpk[c]):
            dpk[c] = d

        # reset ends
        if t >= t_reset:
            up = dn = False
            t_reset = math.inf
            lead = fb_pulse = None
        # FB edge
        if fb_now:
            first_done = True
            phi = 0.0
            t_fb.append(t)
            if pfd and not dn:                        # else lost: DN high or in the reset
                dn = True
                fb_pulse = t
                if up:                                # REF led
                    for j in pending:
                        err[j] = t - t_ref[j]
                    if pending:
                        paired[pending[0]] = True
                    pending = []
                    t_reset = t + lp.t_rst
                    lead = None
                else:
                    lead = t                          # FB leads
        # REF edge k
        if k < cycles and t >= t_ref[k]:
            if k >= 1:
                finalize(k - 1)
                if stop_at_lock and lock_cycle is not None:
                    done = k
                    break
            vrec[k] = v
            frec[k] = fq
            flrec[k] = armed
            if not pfd:
                pass                                  # PFD off: UP = DN = 0
            elif up and dn:
                err[k] = fb_pulse - t_ref[k]          # lost in the reset
            elif up:
                pending.append(k)                     # lost: UP already high
            else:
                up = True
                if dn:                                # FB led
                    err[k] = fb_pulse - t_ref[k]
                    paired[k] = True
                    t_reset = t + lp.t_rst
                    lead = None
                else:
                    pending = [k]
                    lead = t
            k += 1
            if ctl is not None and k < cycles:
                ctl.k = k
                yield k
                # the logic's outputs for cycle k - 1 (after REF edge k - 1)
                if ctl.loop is not lp:
                    lp = ctl.loop
                    N = lp.ndiv
                    tau = lp.c2 / lp.gm_b
                    dlo, dhi = lp.dvbp_window
                    t_lol = 3.0 * lp.t_win if t_lol_arg is None else t_lol_arg
                    ring_f = lp.ring_f
                    d = min(max(d, dlo), dhi)
                if pfd and not ctl.pfd_en:            # EN = 0 clears the PFD
                    up = dn = False
                    t_reset = math.inf
                    lead = fb_pulse = None
                    pending = []
                pfd = ctl.pfd_en
                enrec[k - 1] = pfd
                held = ctl.preset
                if held:
                    v = ctl.v_pre
                armed = ctl.fl_en
                if pfd and not held and (id(lp), armed) not in closed:
                    closed.add((id(lp), armed))
                    v_l = lock_point(lp)
                    if v_l is not None and _judged(lp, v_l):
                        within_limit(lp, v_l, armed, "simulate (the logic's loop, N = %d, its lock"
                                     " point)" % lp.ndiv)
        if t >= t_end and k >= cycles:
            finalize(cycles - 1)
            break

    if lock_cycle is not None:
        lock_s = t_ref[lock_cycle + 1] - t_ref[0]     # flag rises at the next REF edge
    n = done
    return Run(t_ref=t_ref[:n].copy(), err=err[:n], vctrl=vrec[:n], dvbp_peak=dpk[:n],
               fl_en=flrec[:n], inwin=inw[:n], over_range=over[:n], lock_cycle=lock_cycle,
               cut_cycle=cut_cycle, outl=outl[:n], f_ring=frec[:n], t_fb=np.array(t_fb),
               lol_cycle=lol_cycle, lock_s=lock_s)


# ---- figures from runs -----------------------------------------------------------------------

def settle_metrics(err, t, step, band=0.02, tail=8):
    """2% settling time and overshoot (% of |step|) of a phase error after a step at t = 0."""
    err = np.asarray(err, float)
    t = np.asarray(t, float)
    if err.shape != t.shape:
        raise ValueError("settle_metrics: err and t differ in length")
    sel = t >= 0
    e, tt = err[sel], t[sel]
    if e.size < tail + 2:
        raise ValueError("settle_metrics: %d samples after the step, need more than %d"
                         % (e.size, tail + 1))
    if not np.all(np.isfinite(e)):
        raise ValueError("settle_metrics: the sequence holds nan or inf")
    if not (math.isfinite(step) and step != 0):
        raise ValueError("settle_metrics: step = %r" % (step,))
    final = e[-tail:].mean()                           # mean of the last samples
    dev = e - final
    lim = band * abs(step)
    out = np.nonzero(np.abs(dev) > lim)[0]
    settle = 0.0
    if out.size:
        # last sample outside the band; the band's edge met between it and the next (linear), so
        # that a figure does not move by a whole REF cycle on a small change
        j = int(out[-1])
        settle = float(tt[j])
        if j + 1 < e.size:
            a, b = abs(dev[j]), abs(dev[j + 1])
            settle += (a - lim) / (a - b) * float(tt[j + 1] - tt[j])
    # overshoot: past final, against the step's first error
    sign0 = math.copysign(1.0, dev[np.argmax(np.abs(dev))])
    over = max(0.0, float(np.max(-sign0 * dev)))
    return dict(settle_s=settle, overshoot_pct=100.0 * over / abs(step),
                settled=bool(out.size == 0 or out[-1] < e.size - tail))


def _type2(kp, ki, e0, n):
    """Sampled type-II loop: e[k+1] = (1 - Kp) e[k] - Ki sum(e[..k])."""
    e = np.empty(n)
    e[0] = e0
    acc = 0.0
    for j in range(n - 1):
        acc += e[j]
        e[j + 1] = (1.0 - kp) * e[j] - ki * acc
    return e


def step_fit(loop, vctrl, step=5e-12, pre=64, post=160, fl_en=False):
    """fN and zeta from the model's own response to a small REF phase step at vctrl. Refuses a
    loop at or past the sampled-loop limit, whose response the type-II recurrence can't fit."""
    # injection acts on a step beyond t_win only (F5)
    within_limit(loop, vctrl, bool(fl_en) and abs(step) > loop.t_win, "step_fit")
    T = 1.0 / loop.f_ref
    n0 = loop.ndiv * loop.f_ref
    resp = []
    for sgn in (1.0, -1.0):
        offs = np.r_[np.zeros(pre), np.full(post, sgn * step)]
        run = simulate(loop, vctrl, 0.0, pre + post, fl_en=fl_en, f0=n0, ref_offsets=offs)
        resp.append(run.err[pre:])
    e = 0.5 * (resp[0] - resp[1])                     # odd part: +step minus -step
    if not np.all(np.isfinite(e)):
        raise ValueError("step_fit: the step response holds unresolved cycles")
    e = e - e[-8:].mean()
    # first guess: equation error, e[k+1] - e[k] = -Kp e[k] - Ki S[k]
    acc = np.cumsum(e[:-1])
    a = np.c_[e[:-1], acc]
    (kp, ki), *_ = np.linalg.lstsq(a, -(e[1:] - e[:-1]), rcond=None)
    ki = max(ki, 1e-6)
    # Gauss-Newton on the output error
    p = np.array([kp, ki])
    scale = max(abs(e[0]), 1e-15)
    for _ in range(30):
        r = (_type2(p[0], p[1], e[0], e.size) - e) / scale
        jac = np.empty((e.size, 2))
        for i in range(2):
            dp = np.zeros(2)
            dp[i] = 1e-6 * max(abs(p[i]), 1e-4)
            jac[:, i] = ((_type2(*(p + dp), e[0], e.size) - e) / scale - r) / dp[i]
        dx, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        p = p + dx
        p[1] = max(p[1], 1e-9)
        if np.all(np.abs(dx) < 1e-10 * np.maximum(np.abs(p), 1e-6)):
            break
    kp, ki = float(p[0]), float(p[1])
    rms = float(np.sqrt(np.mean((_type2(kp, ki, e[0], e.size) - e) ** 2)))
    wnt = math.sqrt(ki)                                # Ki = (wN T)^2
    zeta = kp / (2.0 * wnt)                            # Kp = 2 zeta wN T
    # s-plane equivalent of the two poles
    z = np.roots([1.0, -(2.0 - kp - ki), 1.0 - kp]).astype(complex)
    sp = np.log(z) / T
    wn_s = float(np.sqrt(np.prod(np.abs(sp))))
    zeta_s = float(-np.sum(sp.real) / (2.0 * wn_s))
    return dict(fn_hz=wnt / (TWO_PI * T), zeta=zeta, fn_s_hz=wn_s / TWO_PI, zeta_s=zeta_s,
                kp=kp, ki=ki, rms_s=rms, err=e)


def lock_time(loop, vctrl0, fl_en, phases=16, limit_s=1.5e-6, **kw):
    """Worst lock time from a preset start over initial phases evenly spread in a REF period."""
    T = 1.0 / loop.f_ref
    cycles = int(math.ceil(limit_s / T)) + 1
    per, vlock, matched, over = [], [], [], False
    lo, hi = loop.v_match
    for i in range(phases):
        err0 = (i / phases - 0.5) * T
        run = simulate(loop, vctrl0, err0, cycles, fl_en=fl_en, stop_at_lock=True, **kw)
        over = over or bool(run.over_range.any())
        if run.lock_s is not None and run.lock_s <= limit_s:
            per.append(float(run.lock_s))
            vl = float(run.vctrl[-1])
            vlock.append(vl)
            matched.append(lo <= vl <= hi)
        else:
            per.append(math.inf)
            vlock.append(math.nan)
            matched.append(False)
    return dict(worst_s=max(per), locked_all=all(math.isfinite(x) for x in per),
                per_phase=per, vctrl_lock=vlock, matched_all=all(matched), over_range=over)


def relock_time(loop, vctrl, fl_en, phases=16, pre=4, limit_s=1.5e-6, **kw):
    """Re-lock after a loss of lock, worst over REF phase jumps evenly spread in a REF period.
    The loop starts locked at vctrl with injection cut; REF jumps at edge `pre`; a jump that
    keeps 4 cycles beyond t_lol raises lol (FL_EN re-armed with fl_en) and acquisition goes on
    from where the loop is (no auto re-lock). Time from the lol flag to the lock flag."""
    T = 1.0 / loop.f_ref
    cycles = pre + int(math.ceil(limit_s / T)) + 1
    per, jumps = [], []
    for i in range(phases):
        jump = (i / phases - 0.5) * T
        offs = np.r_[np.zeros(pre), jump]
        run = simulate(loop, vctrl, 0.0, cycles, fl_en=fl_en, f0=loop.ndiv * loop.f_ref,
                       ref_offsets=offs, start_locked=True, stop_at_lock=True, **kw)
        if run.lol_cycle is None:
            continue                                  # lock held through the jump
        jumps.append(jump)
        t_lol_flag = _flag_time(loop, run, run.lol_cycle)
        if run.lock_cycle is not None and run.lock_cycle > run.lol_cycle:
            per.append(float(_flag_time(loop, run, run.lock_cycle) - t_lol_flag))
        else:
            per.append(math.inf)
    if not per:
        raise ValueError("relock_time: no REF phase jump raised lol")
    return dict(worst_s=max(per), relocked_all=all(math.isfinite(x) for x in per),
                per_jump=per, jumps=jumps)


def _flag_time(loop, run, cycle):
    """A flag set by cycle `cycle` rises at the next REF edge."""
    if cycle + 1 < len(run.t_ref):
        return run.t_ref[cycle + 1]
    return run.t_ref[cycle] + 1.0 / loop.f_ref


def disturbance_peak(loop, vctrl, t_x, f_x, phases=8, pre=32, post=64, fl_en=True):
    """Largest |phase error| at the PFD that a ring frequency disturbance f_x(t_x) (Hz against s
    from its onset) causes in the locked loop at vctrl: the difference of runs with and without
    it, worst over onsets evenly spread in a REF period; FL_EN re-armed at a loss of lock."""
    T = 1.0 / loop.f_ref
    kw = dict(fl_en=fl_en, f0=loop.ndiv * loop.f_ref, start_locked=True)
    base = simulate(loop, vctrl, 0.0, pre + post, **kw)
    t_x = np.asarray(t_x, float)
    worst, at = 0.0, None
    for i in range(phases):
        t0 = (pre + i / phases) * T
        run = simulate(loop, vctrl, 0.0, pre + post, f_x=(t0 + t_x, f_x), **kw)
        d = np.abs(run.err - base.err)
        if not np.all(np.isfinite(d)):
            raise ValueError("disturbance_peak: unresolved cycles (a slip) with onset %.3g s" % t0)
        if d.max() > worst:
            worst, at = float(d.max()), i
    return dict(peak_s=worst, phase=at)

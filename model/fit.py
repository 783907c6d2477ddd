"""The sampled loop model built from one corner's ring and block measurements."""
import bisect
import math

import numpy as np

from model import loop as model_loop
from model.measure_blocks import measure_all  # noqa: F401  (the benches' entry point)

F_DIV_MARGIN = 1.1      # divider rated to 1.1 x the ring's highest reachable frequency (F3)


class Table:
    """y(x) by linear interpolation, held at the ends; scalar reads without numpy (the model
    reads its tables a few times per piece)."""

    def __init__(self, x, y):
        self.x = [float(a) for a in x]
        self.y = [float(b) for b in y]

    def __call__(self, v):
        if np.ndim(v):
            return np.interp(v, self.x, self.y)
        x, y = self.x, self.y
        if v <= x[0]:
            return y[0]
        if v >= x[-1]:
            return y[-1]
        j = bisect.bisect_right(x, v)
        return y[j - 1] + (v - x[j - 1]) * (y[j] - y[j - 1]) / (x[j] - x[j - 1])


class RingF:
    """f(vctrl, dvbp) = f_band(vctrl) - k_vbp(vctrl) * dvbp, dvbp held in the window, f held
    inside the band's measured ends."""

    def __init__(self, vctrl, f, k_vbp, window):
        self.f, self.k = Table(vctrl, f), Table(vctrl, k_vbp)
        self.lo, self.hi = float(window[0]), float(window[1])
        self.f_min, self.f_max = float(np.min(f)), float(np.max(f))

    def __call__(self, vctrl, dvbp):
        d = min(max(dvbp, self.lo), self.hi)
        return min(max(self.f(vctrl) - self.k(vctrl) * d, self.f_min), self.f_max)


def _key(meas, d, key):
    if not isinstance(d, dict):
        raise ValueError("%s: not a measurement dict (%s)" % (meas, type(d).__name__))
    if key not in d:
        raise ValueError("%s: key '%s' missing" % (meas, key))
    return d[key]


def _num(meas, d, key, positive=True):
    x = _key(meas, d, key)
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError("%s: '%s' = %r is not a number" % (meas, key, x))
    if not math.isfinite(x):
        raise ValueError("%s: '%s' = %r is not finite" % (meas, key, x))
    if positive and not x > 0:
        raise ValueError("%s: '%s' = %r must be positive" % (meas, key, x))
    return x


def _arr(meas, d, key, n=None, positive=False):
    return _values(meas, key, _key(meas, d, key), n, positive)


def _values(meas, key, x, n=None, positive=False):
    try:
        a = np.asarray(x, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError("%s: '%s' is not an array of numbers" % (meas, key))
    if a.size == 0:
        raise ValueError("%s: '%s' is empty" % (meas, key))
    if not np.all(np.isfinite(a)):
        raise ValueError("%s: '%s' has NaN or infinite values" % (meas, key))
    if n is not None and a.size != n:
        raise ValueError("%s: '%s' has %d points, its VCTRL axis %d" % (meas, key, a.size, n))
    if positive and np.any(a <= 0):
        raise ValueError("%s: '%s' is not positive everywhere (a sign error?): %s"
                         % (meas, key, np.array2string(a, precision=4)))
    return a


def _axis(meas, d):
    v = _arr(meas, d, "vctrl")
    if v.size < 2 or np.any(np.diff(v) <= 0):
        raise ValueError("%s: 'vctrl' must rise strictly over two or more points" % meas)
    return v


def _pair(meas, d, key):
    p = _key(meas, d, key)
    try:
        lo, hi = (float(x) for x in p)
    except (TypeError, ValueError):
        raise ValueError("%s: '%s' = %r is not a (lo, hi) pair" % (meas, key, p))
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError("%s: '%s' = (%r, %r) is not a finite range" % (meas, key, lo, hi))
    return lo, hi


def _current(meas, d, key, v):
    return Table(v, _arr(meas, d, key, len(v), positive=True))


def band_of(ring, band):
    """The band's tables, checked: VCTRL rising, f falling, K_VBP positive."""
    bands = _key("ring", ring, "bands")
    if band not in bands:
        raise ValueError("ring: band %r not measured (bands %s)" % (band, sorted(bands)))
    meas = "ring.bands[%r]" % band
    bd = bands[band]
    v = _axis(meas, bd)
    f = _arr(meas, bd, "f", len(v), positive=True)
    if np.any(np.diff(f) >= 0):
        raise ValueError("%s: 'f' is not monotonic (falling) in VCTRL: %s"
                         % (meas, np.array2string(f, precision=4)))
    k = _arr(meas, bd, "k_vbp", len(v), positive=True)
    return v, f, k


def v_lock(ring, band, ndiv, f_ref=250e6):
    """VCTRL where the band runs at N x f_ref, held inside the band's measured VCTRL."""
    v, f, _ = band_of(ring, band)
    return float(np.interp(ndiv * f_ref, f[::-1], v[::-1]))


def make_loop(ring, blocks, ndiv, band, cpc, f_ref=250e6, kcut=8, lock_count=32, v_op=None):
    """Loop for divide ratio ndiv in band with main pump code cpc. The scalars gm_b, C_VBP and
    C_VCTRL are taken at v_op, by default the VCTRL where the band locks."""
    v, f, k = band_of(ring, band)
    window = _pair("ring", ring, "dvbp_window")
    if not window[0] <= 0.0 <= window[1]:
        raise ValueError("ring: 'dvbp_window' = %r must hold 0 (the replica level)" % (window,))
    f_max = _num("ring", ring, "f_max")

    pump = _key("blocks", blocks, "pump")
    vp = _axis("pump", pump)
    i_up, i_dn = _key("pump", pump, "i_up"), _key("pump", pump, "i_dn")
    for name, tab in (("i_up", i_up), ("i_dn", i_dn)):
        if not isinstance(tab, dict) or int(cpc) not in tab:
            raise ValueError("pump: '%s' has no code %r (codes %s)"
                             % (name, cpc, sorted(tab) if isinstance(tab, dict) else tab))
    pump_up = Table(vp, _values("pump", "i_up[%d]" % cpc, i_up[int(cpc)], len(vp), True))
    pump_dn = Table(vp, _values("pump", "i_dn[%d]" % cpc, i_dn[int(cpc)], len(vp), True))
    v_match = _pair("pump", pump, "v_match")

    il = _key("blocks", blocks, "ilock")
    vi = _axis("ilock", il)
    bias = _key("blocks", blocks, "bias")
    vb = _axis("bias", bias)
    v0 = v_lock(ring, band, ndiv, f_ref) if v_op is None else float(v_op)
    at = {key: float(np.interp(v0, vb, _arr("bias", bias, key, len(vb), positive=True)))
          for key in ("gm_b", "c_vbp", "c_vctrl")}

    return model_loop.Loop(
        ndiv=int(ndiv), c1=at["c_vctrl"], c2=at["c_vbp"], gm_b=at["gm_b"],
        i_up=pump_up, i_dn=pump_dn,
        i2_up=_current("pump", pump, "i2_up", vp), i2_dn=_current("pump", pump, "i2_dn", vp),
        il_up=_current("ilock", il, "il_up", vi), il_dn=_current("ilock", il, "il_dn", vi),
        il2_up=_current("ilock", il, "il2_up", vi), il2_dn=_current("ilock", il, "il2_dn", vi),
        ring_f=RingF(v, f, k, window), dvbp_window=window,
        t_rst=_num("pfd", _key("blocks", blocks, "pfd"), "t_rst"),
        t_win=_num("win", _key("blocks", blocks, "win"), "t_win"),   # SPU's onset, INW's edge
        f_div_max=F_DIV_MARGIN * f_max, v_match=v_match, f_ref=f_ref, kcut=kcut,
        lock_count=lock_count)


def vbp_push(blocks, vctrl=None):
    """The largest current the resistor pump and I_LOCK2 together push out of or into VBP, at
    vctrl (A), or the largest over the measured VCTRL range."""
    pump, il = _key("blocks", blocks, "pump"), _key("blocks", blocks, "ilock")
    vp, vi = _axis("pump", pump), _axis("ilock", il)
    up = (_current("pump", pump, "i2_up", vp), _current("ilock", il, "il2_up", vi))
    dn = (_current("pump", pump, "i2_dn", vp), _current("ilock", il, "il2_dn", vi))
    vs = np.union1d(vp, vi) if vctrl is None else np.array([float(vctrl)])
    return float(max(max(up[0](x) + up[1](x), dn[0](x) + dn[1](x)) for x in vs))


def block_figures(blocks, vctrl):
    """The block measurements at one VCTRL, as `name = number` figures (uA, mS, fF, ps, V)."""
    pump, il, bias = blocks["pump"], blocks["ilock"], blocks["bias"]
    out = {}

    def at(d, key):
        return float(np.interp(vctrl, d["vctrl"], d[key]))
    for c in pump["codes"]:
        out["i_up_c%d_ua" % c] = float(np.interp(vctrl, pump["vctrl"], pump["i_up"][c])) * 1e6
        out["i_dn_c%d_ua" % c] = float(np.interp(vctrl, pump["vctrl"], pump["i_dn"][c])) * 1e6
    for key in ("i2_up", "i2_dn"):
        out[key + "_ua"] = at(pump, key) * 1e6
    for key in ("il_up", "il_dn", "il2_up", "il2_dn"):
        out[key + "_ua"] = at(il, key) * 1e6
    out["vbp_v"], out["vbn_v"] = at(bias, "vbp"), at(bias, "vbn")
    out["gm_b_ms"] = at(bias, "gm_b") * 1e3
    out["c_vbp_ff"] = at(bias, "c_vbp") * 1e15
    out["c_vctrl_ff"] = at(bias, "c_vctrl") * 1e15
    out["t_rst_ps"] = blocks["pfd"]["t_rst"] * 1e12
    out["t_win_ps"] = blocks["win"]["t_win"] * 1e12
    out["t_win_lin_ps"] = blocks["win"]["t_win_lin"] * 1e12
    out["v_match_lo_v"], out["v_match_hi_v"] = pump["v_match"]
    return out

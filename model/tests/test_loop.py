"""Checks of the sampled loop model against hand-worked loops."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model.loop import (Control, Loop, closed_form, disturbance_peak, events,  # noqa: E402
                        lock_point, lock_time, relock_time, settle_metrics, simulate, step_fit)

F_REF = 250e6
T = 1 / F_REF
V_LOCK = 0.30                 # V, ring at N*fref

# nominal loop, N = 16, C1 = 1.2 pF, K_V = 17.6 GHz/V, K_VBP = 13.1 GHz/V, gm_b = 0.4 mS:
#   I_CP1 = (2pi 12.5 MHz)^2 * 16 * 1.2 pF / 17.6 GHz/V = 6.729 uA          -> fN 12.5 MHz
#   I_CP2 = 0.75 * (2pi 12.5 MHz) * 2*16 * 0.4 mS / 13.1 GHz/V = 57.56 uA    -> zeta 0.75
NOM = dict(n=16, c1=1.2e-12, c2=100e-15, gm_b=0.4e-3, i1=6.729e-6, i2=57.56e-6,
           kv=17.6e9, kvbp=13.1e9)


def linear_loop(n=16, c1=1.2e-12, c2=100e-15, gm_b=0.4e-3, i1=6.729e-6, i2=57.56e-6,
                kv=17.6e9, kvbp=13.1e9, il1=None, il2=None, f_lo=3.0e9, f_hi=5.2e9,
                window=(-0.2, 0.2), f_div_max=6e9, **kw):
    """Constant pump currents and a linear ring clipped at its band's ends."""
    il1 = i1 if il1 is None else il1          # m = 2 by default
    il2 = i2 if il2 is None else il2
    f_c = n * F_REF

    def ring(v, d):
        return min(max(f_c - kv * (v - V_LOCK) - kvbp * d, f_lo), f_hi)

    args = dict(ndiv=n, c1=c1, c2=c2, gm_b=gm_b,
                i_up=lambda v: i1, i_dn=lambda v: i1, i2_up=lambda v: i2, i2_dn=lambda v: i2,
                il_up=lambda v: il1, il_dn=lambda v: il1, il2_up=lambda v: il2,
                il2_dn=lambda v: il2, ring_f=ring, dvbp_window=window, t_rst=25e-12,
                t_win=50e-12, f_div_max=f_div_max, v_match=(0.15, 0.45))
    args.update(kw)
    return Loop(**args)


def off_by(frac, kv=NOM["kv"], n=16):
    """VCTRL where the ring runs frac above N*fref."""
    return V_LOCK - frac * n * F_REF / kv


# ---- closed form ---------------------------------------------------------------------------

def test_closed_form_hand_case():
    # N = 10, C1 = 1 pF, I_CP1 = 10 uA, K_V = 10 GHz/V:
    #   wN^2 = 10e-6 * 10e9 / (10 * 1e-12) = 1e16, wN = 1e8 rad/s, fN = 15.915 MHz
    # I_CP2 = 150 uA, gm_b = 1 mS, K_VBP = K_V: R = (150/10) / 1 mS = 15 kOhm,
    #   zeta = (R/2) C1 wN = 7500 * 1e-12 * 1e8 = 0.75
    # x = fN/fref = 0.063662: 2 pi zeta x = 0.30, pi^2 x^2 = 0.04, limit sum 0.34
    lp = linear_loop(n=10, c1=1e-12, gm_b=1e-3, i1=10e-6, i2=150e-6, kv=10e9, kvbp=10e9,
                     f_lo=1.0e9, f_hi=4.0e9)
    cf = closed_form(lp, V_LOCK)
    assert cf["k_v"] == pytest.approx(10e9, rel=1e-9)
    assert cf["k_vbp"] == pytest.approx(10e9, rel=1e-9)
    assert cf["fn_hz"] == pytest.approx(15.9155e6, rel=1e-5)
    assert cf["zeta"] == pytest.approx(0.75, rel=1e-9)
    assert cf["r_eq"] == pytest.approx(15e3, rel=1e-9)
    assert cf["limit_sum"] == pytest.approx(0.34, rel=1e-9)


def test_injection_raises_fn_and_zeta_by_sqrt_m():
    # I_LOCK = I_CP1, I_LOCK2 = I_CP2: m = 2 on both paths (F1)
    lp = linear_loop()
    plain, inj = closed_form(lp, V_LOCK), closed_form(lp, V_LOCK, inject=True)
    assert plain["fn_hz"] == pytest.approx(12.5e6, rel=1e-3)
    assert plain["zeta"] == pytest.approx(0.75, rel=1e-3)
    assert inj["m1"] == pytest.approx(2.0) and inj["m2"] == pytest.approx(2.0)
    assert inj["fn_hz"] / plain["fn_hz"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert inj["zeta"] / plain["zeta"] == pytest.approx(math.sqrt(2), rel=1e-9)
    # x = 17.68/250 = 0.07071: 2 pi 1.0607 x + pi^2 x^2 = 0.4712 + 0.0493 = 0.5206
    assert inj["limit_sum"] == pytest.approx(0.5206, abs=2e-4)
    assert plain["limit_sum"] == pytest.approx(0.2603, abs=2e-4)
    # I_LOCK on C1 alone: zeta falls by sqrt(m), zeta*wN unchanged (F1's failing case)
    c1_only = closed_form(linear_loop(il2=0.0), V_LOCK, inject=True)
    assert c1_only["zeta"] / plain["zeta"] == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert c1_only["zeta"] * c1_only["fn_hz"] == pytest.approx(plain["zeta"] * plain["fn_hz"],
                                                                rel=1e-9)


# ---- step response ---------------------------------------------------------------------------

def test_step_fit_agrees_with_closed_form():
    lp = linear_loop()
    cf, sf = closed_form(lp, V_LOCK), step_fit(lp, V_LOCK)
    assert sf["fn_hz"] == pytest.approx(cf["fn_hz"], rel=0.05)      # F7
    assert sf["zeta"] == pytest.approx(cf["zeta"], rel=0.05)
    # at the operating point of a preset 5% off as well
    v = off_by(0.05)
    assert step_fit(lp, v)["fn_hz"] == pytest.approx(closed_form(lp, v)["fn_hz"], rel=0.05)


def test_step_fit_refuses_a_loop_past_the_sampled_limit():
    # fN 30 MHz (I_CP1 x 5.76), zeta 2.2 (I_CP2 x 7.04): x = 0.12, 2 pi 2.2 x + pi^2 x^2 = 1.80;
    # the recurrence's fit returned zeta 0.19 here (K9)
    lp = linear_loop(i1=6.729e-6 * 5.76, i2=57.56e-6 * 7.04)
    assert closed_form(lp, V_LOCK)["limit_sum"] == pytest.approx(1.80, abs=0.01)
    with pytest.raises(ValueError, match=r"limit sum .* = 1\.8 .* at least 1: past the sampled-loop"
                                         r" limit 2 pi zeta x \+ pi\^2 x\^2 < 1"):
        step_fit(lp, V_LOCK)
    # fN 12.5 MHz, zeta 3.5: limit sum 1.12, a bare linear-algebra error before
    with pytest.raises(ValueError, match="limit sum"):
        step_fit(linear_loop(i2=57.56e-6 * 3.5 / 0.75), V_LOCK)
    # just inside: zeta 2.9, limit sum 0.94, still fitted
    lp = linear_loop(i2=57.56e-6 * 2.9 / 0.75)
    assert closed_form(lp, V_LOCK)["limit_sum"] < 1
    assert step_fit(lp, V_LOCK)["zeta"] == pytest.approx(2.9, rel=0.1)


def test_every_entry_refuses_a_loop_past_the_sampled_limit_when_injecting():
    # wN/wref = 0.08, zeta 0.7 (L10): I_CP1 = (2pi 20 MHz)^2 16 1.2 pF / 17.6 GHz/V = 17.23 uA,
    #   I_CP2 = 0.7 (2pi 20 MHz) 32 0.4 mS / 13.1 GHz/V = 85.95 uA; limit sum 0.415
    # injection m = 4 on both paths: fN 40 MHz, zeta 1.4, x = 0.16: 1.407 + 0.253 = 1.66
    i1, i2 = 17.23e-6, 85.95e-6
    lp = linear_loop(i1=i1, i2=i2, il1=3 * i1, il2=3 * i2)
    plain, inj = closed_form(lp, V_LOCK), closed_form(lp, V_LOCK, inject=True)
    assert plain["fn_hz"] == pytest.approx(20e6, rel=1e-3)
    assert plain["zeta"] == pytest.approx(0.7, rel=1e-3)
    assert plain["limit_sum"] == pytest.approx(0.415, abs=2e-3) and not plain["past_limit"]
    assert inj["m1"] == pytest.approx(4.0) and inj["m2"] == pytest.approx(4.0)
    assert inj["limit_sum"] == pytest.approx(1.66, abs=5e-3) and inj["past_limit"]
    assert lock_point(lp) == pytest.approx(V_LOCK, abs=1e-9)
    past = r"limit sum .* = 1\.66 .* injecting\) is at least 1: past the sampled-loop limit"
    v0 = off_by(0.05)
    with pytest.raises(ValueError, match=past):
        simulate(lp, v0, 0.0, 64, fl_en=True)
    with pytest.raises(ValueError, match=past):
        lock_time(lp, v0, True, phases=2)
    with pytest.raises(ValueError, match=past):
        relock_time(lp, V_LOCK, True, phases=2)
    with pytest.raises(ValueError, match=past):
        disturbance_peak(lp, V_LOCK, [0.0, 1e-9], [1e6, 1e6], phases=2)
    with pytest.raises(ValueError, match=past):
        step_fit(lp, V_LOCK, step=100e-12, fl_en=True)
    # the logic's stepping form: refused once PFD_EN is up, PRESET off and FL_EN armed
    ctl = Control(lp, v0, pfd_en=False, preset=True, fl_en=False)
    ev = events(lp, v0, 0.0, 64, fl_en=False, ctl=ctl)
    next(ev)
    ctl.pfd_en, ctl.preset, ctl.fl_en = True, False, True
    with pytest.raises(ValueError, match=r"the logic's loop, N = 16, its lock point.*1\.66"):
        next(ev)
    # without injection the same loop is inside the limit and runs
    run = simulate(lp, v0, 0.0, 64, fl_en=False)
    assert np.isfinite(run.err).any()
    assert step_fit(lp, V_LOCK)["fn_hz"] == pytest.approx(20e6, rel=0.1)


def test_doubled_kv_is_seen():
    nominal, doubled = linear_loop(), linear_loop(kv=2 * NOM["kv"])
    window = (0.95 * 12.5e6, 1.05 * 12.5e6)
    fn1 = step_fit(nominal, V_LOCK)["fn_hz"]
    fn2 = step_fit(doubled, V_LOCK)["fn_hz"]
    assert window[0] < fn1 < window[1]
    assert not window[0] < fn2 < window[1]
    assert fn2 / fn1 == pytest.approx(math.sqrt(2), rel=0.01)
    assert closed_form(doubled, V_LOCK)["fn_hz"] / closed_form(nominal, V_LOCK)["fn_hz"] \
        == pytest.approx(math.sqrt(2), rel=1e-9)


def test_swapped_pump_sign_diverges():
    # UP and DN exchanged: UP sources into VCTRL and VBP, a positive-feedback loop
    sw = linear_loop(i1=-6.729e-6, i2=-57.56e-6, il1=-6.729e-6, il2=-57.56e-6)
    with pytest.raises(ValueError, match="positively"):
        closed_form(sw, V_LOCK)
    run = simulate(sw, V_LOCK, 10e-12, 100, fl_en=False)
    assert run.lock_cycle is None
    assert np.nanmax(np.abs(run.err)) > T
    assert not lock_time(sw, off_by(0.05), False, phases=4)["locked_all"]


# ---- acquisition -----------------------------------------------------------------------------

def test_lock_time_nominal():
    lp = linear_loop()
    for frac in (0.05, -0.05):
        plain = lock_time(lp, off_by(frac), False)
        fast = lock_time(lp, off_by(frac), True)
        assert plain["locked_all"] and plain["worst_s"] <= 1.5e-6
        assert fast["locked_all"] and fast["worst_s"] <= 1.5e-6
        assert plain["matched_all"] and fast["matched_all"]
        assert not plain["over_range"] and not fast["over_range"]
        # 5% off: injection shortens the mean, the worst within one REF cycle
        assert np.mean(fast["per_phase"]) < np.mean(plain["per_phase"])
        assert fast["worst_s"] <= plain["worst_s"] + T
    # 15% off: injection shortens the worst
    assert lock_time(lp, off_by(0.15), True)["worst_s"] \
        < lock_time(lp, off_by(0.15), False)["worst_s"]


def test_injection_gated_by_window():
    # start in lock (f0 = N fref at V_LOCK), one pulse: dV = -(I_CP1 e + I_LOCK (e - t_win))/C1
    lp = linear_loop()
    n0 = 16 * F_REF
    a = simulate(lp, V_LOCK, 30e-12, 4, fl_en=True, f0=n0)
    b = simulate(lp, V_LOCK, 30e-12, 4, fl_en=False, f0=n0)
    assert np.allclose(a.vctrl, b.vctrl, rtol=0, atol=1e-12)   # inside the window: no
    assert np.allclose(a.err, b.err, rtol=0, atol=1e-15)       # injection (F5)
    e = 200e-12
    inj = simulate(lp, V_LOCK, e, 2, fl_en=True, f0=n0)
    pln = simulate(lp, V_LOCK, e, 2, fl_en=False, f0=n0)
    # 6.729 uA * 200 ps / 1.2 pF = 1.1215 mV; with 6.729 uA * 150 ps more: 1.9626 mV
    assert pln.vctrl[1] - pln.vctrl[0] == pytest.approx(-1.1215e-3, rel=1e-3)
    assert inj.vctrl[1] - inj.vctrl[0] == pytest.approx(-1.9626e-3, rel=1e-3)


def test_lock_detect_counts():
    # in lock from the start: counters clear 3 cycles, cut after 8, lock after 32
    run = simulate(linear_loop(), V_LOCK, 0.0, 48, fl_en=True, f0=16 * F_REF)
    assert run.inwin.all()
    assert run.cut_cycle == 3 + 8 - 1
    assert run.lock_cycle == 3 + 32 - 1
    assert run.fl_en[run.cut_cycle] and not run.fl_en[run.cut_cycle + 1:].any()
    assert run.lock_s == pytest.approx(35 * T)


def test_tristate_pfd_counts_edges_in_a_slip():
    # ring at half speed, proportional kick held to 20 mV: UP stays high over whole REF periods
    lp = linear_loop(f_lo=0.5e9, f_hi=8e9, f_div_max=9e9, window=(-0.02, 0.02))
    run = simulate(lp, off_by(-0.5), 0.0, 300, fl_en=False)
    assert np.nanmax(run.err) > T                        # FB later than the next REF edge
    assert not np.isnan(run.err).any()
    assert run.lock_cycle is not None
    assert np.abs(run.dvbp_peak).max() <= 0.02 + 1e-15   # A1: held inside the window


def test_vbp_window_holds_the_kick():
    lp = linear_loop(window=(-0.12, 0.12))
    run = simulate(lp, off_by(0.15), 0.0, 60, fl_en=True)
    assert np.abs(run.dvbp_peak).max() == pytest.approx(0.12)


def test_divider_over_range_flag():
    lp = linear_loop(f_div_max=4.1e9)
    fast = simulate(lp, off_by(0.05), 0.0, 40, fl_en=False)
    assert fast.over_range[0]
    assert not simulate(linear_loop(), off_by(0.05), 0.0, 40, fl_en=False).over_range.any()


def grid_reference(lp, v, err0, cycles, dt=0.1e-12):
    """Same loop on a fine time grid, REF-led pulses only, FB crossing interpolated."""
    tau = lp.c2 / lp.gm_b
    lo, hi = lp.dvbp_window
    d, phi = 0.0, None
    up = dn = False
    t_up = t_rst_end = None
    errs = []
    per = int(round(T / dt))
    for i in range(cycles * per):
        t = i * dt
        if i % per == 0:                              # REF edge
            up, t_up = True, t
        if t_rst_end is not None and t >= t_rst_end - 1e-18:
            up = dn = False
            t_rst_end = None
        spu = up and not dn and t >= t_up + lp.t_win - 1e-18
        i1 = -lp.i_up(v) * up + lp.i_dn(v) * dn - lp.il_up(v) * spu
        i2 = -lp.i2_up(v) * up + lp.i2_dn(v) * dn - lp.il2_up(v) * spu
        f_a = lp.ring_f(v, d)
        v += i1 / lp.c1 * dt
        d_inf = i2 / lp.gm_b
        d = min(max(d_inf + (d - d_inf) * math.exp(-dt / tau), lo), hi)
        f_b = lp.ring_f(v, d)
        if phi is None:                               # first FB edge at err0
            if t + dt > err0:
                phi = 0.0
                errs.append(err0)
                dn, t_rst_end = True, err0 + lp.t_rst
            continue
        dphi = 0.5 * (f_a + f_b) * dt
        if phi + dphi >= lp.ndiv:
            t_fb = t + dt * (lp.ndiv - phi) / dphi
            phi += dphi - lp.ndiv
            errs.append(t_fb - t_up)
            dn, t_rst_end = True, t_fb + lp.t_rst
        else:
            phi += dphi
    return np.array(errs)


def test_events_agree_with_a_fine_grid():
    # ring curved in dvbp and clipped, UP current sloped in VCTRL, injection into the clamp
    def ring(v, d):
        return min(max(16 * F_REF - 17.6e9 * (v - V_LOCK) - 13.1e9 * (d + 3 * d * d), 3.0e9),
                   5.0e9)
    lp = linear_loop(ring_f=ring, window=(-0.15, 0.15),
                     i_up=lambda v: 6.729e-6 * (1 + 2 * (v - V_LOCK)))
    ref = grid_reference(lp, V_LOCK - 0.02, 0.6e-9, 2)
    run = simulate(lp, V_LOCK - 0.02, 0.6e-9, 2, fl_en=True)
    assert np.abs(run.dvbp_peak).max() == pytest.approx(0.15)
    assert run.err[1] == pytest.approx(ref[1], abs=0.1e-12)


# ---- disturbances and loss of lock -----------------------------------------------------------

def open_loop():
    z = lambda v: 0.0
    return linear_loop(i_up=z, i_dn=z, i2_up=z, i2_dn=z, il_up=z, il_dn=z, il2_up=z, il2_dn=z)


def test_frequency_disturbance_open_loop():
    # ring at 4 GHz, FB edge 0 at t = 0, no pump current
    # +40 MHz from 1.5 to 1.6 ns: by 1.6 ns 6 + 0.4 + 0.5*40e6*0.1e-9 = 6.402 cycles; the other
    # 9.598 at 4.04 GHz take 2.375743 ns: FB 1 at 3.975743 ns, err -24.257 ps; then each period
    # 16/4.04 GHz = 3.960396 ns: -39.604 ps a cycle
    r = simulate(open_loop(), V_LOCK, 0.0, 4, fl_en=False, f0=4e9, f_x=([1.5e-9, 1.6e-9], [0, 40e6]))
    assert r.err[1] == pytest.approx(-24.257e-12, abs=0.002e-12)
    assert np.diff(r.err[1:]) == pytest.approx([-39.604e-12] * 2, abs=0.002e-12)
    # a ramp of 1e16 Hz/s from t = 0: 4e9 t + 0.5e16 t^2 = 16 at t = 3.980198 ns
    r = simulate(open_loop(), V_LOCK, 0.0, 2, fl_en=False, f0=4e9, f_x=([0, 4e-9], [0, 40e6]))
    assert r.err[1] == pytest.approx(-19.802e-12, abs=0.002e-12)


def test_frequency_disturbance_closed_loop_hand_case():
    # ring +1 % (40 MHz) from a REF edge on, nominal loop locked: Kp = 2 zeta wN T = 0.4712,
    # Ki = (wN T)^2 = 0.09870, each FB period 39.60 ps short:
    #   e[k+1] = (1 - Kp) e[k] - Ki sum(e[..k]) - 39.60 ps
    #   e = 0, -39.60, -56.63, -60.05, -55.93 ps: peak 60.05 ps, 3 cycles on
    # (continuous loop: 0.441 (df/f)/wN = 56.1 ps at zeta 0.75)
    lp = linear_loop()
    kp, ki, d = 2 * 0.75 * 2 * math.pi * 12.5e6 * T, (2 * math.pi * 12.5e6 * T) ** 2, 39.604e-12
    e, acc = [0.0], 0.0
    for _ in range(6):
        acc += e[-1]
        e.append((1 - kp) * e[-1] - ki * acc - d)
    assert max(abs(x) for x in e) == pytest.approx(60.05e-12, abs=0.02e-12)
    pk = disturbance_peak(lp, V_LOCK, [0.0], [40e6])
    assert pk["peak_s"] == pytest.approx(60.05e-12, rel=0.03)
    # twice the disturbance, twice the peak (the loop is linear here)
    assert disturbance_peak(lp, V_LOCK, [0.0], [80e6])["peak_s"] \
        == pytest.approx(2 * pk["peak_s"], rel=0.01)


def test_loss_of_lock_and_relock():
    # locked at the start, injection cut; REF 1 ns late from edge 4: OUTL in cycles 4, 5, 6, in
    # window at 7 (65 ps), OUTL 8..11: lol completed by cycle 11, FL_EN re-armed from cycle 12;
    # acquisition from where the loop is: cut after 8, lock after 32 in-window cycles
    lp = linear_loop()
    offs = np.r_[np.zeros(4), 1e-9]
    r = simulate(lp, V_LOCK, 0.0, 80, fl_en=True, f0=4e9, ref_offsets=offs, start_locked=True)
    assert not r.fl_en[:12].any()
    assert r.lol_cycle == 11 and r.fl_en[12]
    assert r.cut_cycle is not None and not r.fl_en[r.cut_cycle + 1:].any()
    assert r.lock_cycle - r.lol_cycle >= 32
    p = simulate(lp, V_LOCK, 0.0, 80, fl_en=False, f0=4e9, ref_offsets=offs, start_locked=True)
    assert p.lol_cycle == 11 and not p.fl_en.any()
    # 0.5 ns early: two cycles beyond t_lol, lock held
    q = simulate(lp, V_LOCK, 0.0, 80, fl_en=True, f0=4e9, ref_offsets=np.r_[np.zeros(4), -0.5e-9],
                 start_locked=True)
    assert q.lol_cycle is None and q.lock_cycle is None and not q.fl_en.any()
    # worst of the jumps that raise lol: lol flag to lock flag
    rl = relock_time(lp, V_LOCK, True)
    assert rl["relocked_all"] and 1e-9 in rl["jumps"] and -0.5e-9 not in rl["jumps"]
    k = rl["jumps"].index(1e-9)
    assert rl["per_jump"][k] == pytest.approx((r.lock_cycle - r.lol_cycle) * T)
    assert rl["worst_s"] >= 32 * T


# ---- settling figures ------------------------------------------------------------------------

def test_settle_metrics_hand_case():
    # step 40 ps: band 0.8 ps; last sample outside is -2 ps at 8 ns, the next 0.5 ps: the band's
    # edge 1.2/1.5 of a cycle later, at 11.2 ns; 10 ps past final: 25%
    err = np.array([-40, 10, -2, 0.5, 0.3] + [0.0] * 10) * 1e-12
    t = np.arange(err.size) * T
    m = settle_metrics(err, t, 40e-12)
    assert m["settle_s"] == pytest.approx(2.8 * T)
    assert m["overshoot_pct"] == pytest.approx(25.0)
    assert m["settled"]
    with pytest.raises(ValueError):
        settle_metrics(np.r_[err[:-1], np.nan], t, 40e-12)


# ---- a garbled measurement -------------------------------------------------------------------

def test_validation_rejects_garbled_loops():
    with pytest.raises(ValueError, match="c1"):
        linear_loop(c1=float("nan"))
    with pytest.raises(ValueError, match="i_up.*not callable"):
        linear_loop(i_up=6.7e-6)
    with pytest.raises(ValueError, match="ring_f"):
        linear_loop(ring_f=lambda v, d: float("nan"))
    with pytest.raises(ValueError, match="i2_dn"):
        linear_loop(i2_dn=lambda v: np.interp(v, [0.2, 0.3], [1e-6, np.nan]))
    with pytest.raises(ValueError, match="ndiv"):
        linear_loop(n=17, f_lo=3e9, f_hi=5.2e9)

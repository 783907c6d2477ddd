"""Checks of the fit from measurements to the loop model, and of the area estimate."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model import area, fit, loop  # noqa: E402
from model.measure_blocks import match_range  # noqa: E402

V = np.array([0.15, 0.25, 0.35, 0.45])
CPC = 16


def synthetic():
    """Ring band 3: 5 GHz at 0.15 V falling 10 GHz/V, K_VBP 8 GHz/V; pumps linear in VCTRL."""
    ring = dict(vdd=0.7, v_pre=0.25, dvbp_window=(-0.1, 0.15), f_max=6.0e9,
                bands={3: dict(vctrl=V.copy(), f=5.0e9 - 10e9 * (V - 0.15),
                               vbp=V.copy(), vbn=0.5 - 0.5 * (V - 0.15),
                               k_vbp=np.full(4, 8e9), f_pre=4.0e9, k_v_pre=10e9,
                               k_vbp_pre=8e9)})
    i16 = 10e-6 - 20e-6 * (V - 0.15)                   # 10 uA at 0.15 V, 4 uA at 0.45 V
    pump = dict(vctrl=V.copy(), codes=[CPC], i_up={CPC: i16}, i_dn={CPC: 1.02 * i16},
                i2_up=60e-6 + 0 * V, i2_dn=62e-6 + 0 * V, v_match=(0.15, 0.45), match_code=CPC)
    ilock = dict(vctrl=V.copy(), il_up=5e-6 + 0 * V, il_dn=5e-6 + 0 * V,
                 il2_up=50e-6 + 0 * V, il2_dn=52e-6 + 0 * V)
    bias = dict(vctrl=V.copy(), vbp=V.copy(), vbn=0.5 - 0.5 * (V - 0.15),
                gm_b=np.array([6e-4, 5e-4, 4e-4, 3e-4]), c_vbp=np.full(4, 65e-15),
                c_vctrl=np.array([1.20e-12, 1.21e-12, 1.22e-12, 1.23e-12]))
    blocks = dict(pump=pump, ilock=ilock, bias=bias, pfd=dict(t_rst=25e-12),
                  win=dict(t_win=62e-12, t_win_lin=42e-12))
    return ring, blocks


def test_fit_synthetic():
    ring, blocks = synthetic()
    lp = fit.make_loop(ring, blocks, 16, 3, CPC)
    assert isinstance(lp, loop.Loop)
    # lock point: 5 GHz - 10 GHz/V (v - 0.15) = 4 GHz at v = 0.25 V, where gm_b = 0.5 mS
    assert fit.v_lock(ring, 3, 16) == pytest.approx(0.25)
    assert lp.gm_b == pytest.approx(5e-4)
    assert lp.c1 == pytest.approx(1.21e-12)
    assert lp.c2 == pytest.approx(65e-15)
    assert (lp.ndiv, lp.t_rst, lp.t_win) == (16, 25e-12, 62e-12)
    assert lp.f_div_max == pytest.approx(6.6e9)
    assert lp.dvbp_window == (-0.1, 0.15) and lp.v_match == (0.15, 0.45)
    # currents interpolated in VCTRL: 10 uA - 20 uA/V * 0.05 V = 9 uA at 0.2 V
    assert lp.i_up(0.2) == pytest.approx(9e-6)
    assert lp.i_dn(0.2) == pytest.approx(1.02 * 9e-6)
    assert lp.i_up(0.1) == pytest.approx(10e-6)            # held at the table's end
    assert (lp.i2_up(0.3), lp.i2_dn(0.3)) == pytest.approx((60e-6, 62e-6))
    assert (lp.il_up(0.3), lp.il2_dn(0.3)) == pytest.approx((5e-6, 52e-6))
    # ring: 4 GHz at 0.25 V; +0.05 V on VBP: -0.4 GHz; dvbp held at the window's 0.15 V
    assert lp.ring_f(0.25, 0.0) == pytest.approx(4.0e9)
    assert lp.ring_f(0.25, 0.05) == pytest.approx(3.6e9)
    assert lp.ring_f(0.25, 0.5) == pytest.approx(4.0e9 - 8e9 * 0.15)
    # clipped to the band's measured ends, 2 GHz .. 5 GHz
    assert lp.ring_f(0.15, -0.1) == pytest.approx(5.0e9)
    assert lp.ring_f(0.6, 0.0) == pytest.approx(2.0e9)
    cf = loop.closed_form(lp, 0.25)
    assert cf["k_v"] == pytest.approx(10e9, rel=1e-6)
    assert cf["k_vbp"] == pytest.approx(8e9, rel=1e-6)
    assert cf["i_cp1"] == pytest.approx(1.01 * 8e-6)


def test_fit_operating_point_override():
    ring, blocks = synthetic()
    lp = fit.make_loop(ring, blocks, 16, 3, CPC, v_op=0.35)
    assert lp.gm_b == pytest.approx(4e-4) and lp.c1 == pytest.approx(1.22e-12)


@pytest.mark.parametrize("where, key, match", [
    ("pump", "i2_up", r"pump: key 'i2_up' missing"),
    ("ilock", "il2_dn", r"ilock: key 'il2_dn' missing"),
    ("bias", "gm_b", r"bias: key 'gm_b' missing"),
    ("pfd", "t_rst", r"pfd: key 't_rst' missing"),
    ("win", "t_win", r"win: key 't_win' missing"),
    ("ring", "dvbp_window", r"ring: key 'dvbp_window' missing"),
    ("band", "k_vbp", r"ring.bands\[3\]: key 'k_vbp' missing"),
])
def test_missing_key(where, key, match):
    ring, blocks = synthetic()
    d = ring if where == "ring" else ring["bands"][3] if where == "band" else blocks[where]
    del d[key]
    with pytest.raises(ValueError, match=match):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_missing_block():
    ring, blocks = synthetic()
    del blocks["ilock"]
    with pytest.raises(ValueError, match=r"blocks: key 'ilock' missing"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_nan_and_empty():
    ring, blocks = synthetic()
    blocks["ilock"]["il2_dn"] = np.array([50e-6, np.nan, 50e-6, 50e-6])
    with pytest.raises(ValueError, match=r"ilock: 'il2_dn' has NaN"):
        fit.make_loop(ring, blocks, 16, 3, CPC)
    ring, blocks = synthetic()
    blocks["bias"]["c_vbp"] = np.array([])
    with pytest.raises(ValueError, match=r"bias: 'c_vbp' is empty"):
        fit.make_loop(ring, blocks, 16, 3, CPC)
    ring, blocks = synthetic()
    blocks["win"]["t_win"] = float("nan")
    with pytest.raises(ValueError, match=r"win: 't_win' = nan is not finite"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_garbled_lengths_and_axis():
    ring, blocks = synthetic()
    blocks["pump"]["i2_dn"] = blocks["pump"]["i2_dn"][:3]
    with pytest.raises(ValueError, match=r"pump: 'i2_dn' has 3 points, its VCTRL axis 4"):
        fit.make_loop(ring, blocks, 16, 3, CPC)
    ring, blocks = synthetic()
    blocks["bias"]["vctrl"] = V[::-1].copy()
    with pytest.raises(ValueError, match=r"bias: 'vctrl' must rise"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_non_monotonic_ring():
    ring, blocks = synthetic()
    ring["bands"][3]["f"] = np.array([5.0e9, 4.0e9, 4.2e9, 3.0e9])
    with pytest.raises(ValueError, match=r"ring.bands\[3\]: 'f' is not monotonic"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_sign_errors():
    ring, blocks = synthetic()
    blocks["pump"]["i_up"][CPC] = -blocks["pump"]["i_up"][CPC]
    with pytest.raises(ValueError, match=r"pump: 'i_up\[16\]' is not positive .*sign error"):
        fit.make_loop(ring, blocks, 16, 3, CPC)
    ring, blocks = synthetic()
    ring["bands"][3]["k_vbp"] = -ring["bands"][3]["k_vbp"]
    with pytest.raises(ValueError, match=r"ring.bands\[3\]: 'k_vbp' is not positive"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_unmeasured_code_and_band():
    ring, blocks = synthetic()
    with pytest.raises(ValueError, match=r"pump: 'i_up' has no code 20"):
        fit.make_loop(ring, blocks, 8, 3, 20)
    with pytest.raises(ValueError, match=r"ring: band 5 not measured"):
        fit.make_loop(ring, blocks, 16, 5, CPC)


def test_window_must_hold_zero():
    ring, blocks = synthetic()
    ring["dvbp_window"] = (0.02, 0.15)
    with pytest.raises(ValueError, match=r"ring: 'dvbp_window' .* must hold 0"):
        fit.make_loop(ring, blocks, 16, 3, CPC)


def test_vbp_push():
    _, blocks = synthetic()
    # DN: 62 uA + 52 uA into VBP is the larger push
    assert fit.vbp_push(blocks) == pytest.approx(114e-6)
    assert fit.vbp_push(blocks, 0.3) == pytest.approx(114e-6)


def test_table_scalar_matches_numpy():
    t = fit.Table([0.1, 0.2, 0.4], [3.0, 1.0, 2.0])
    for x in (0.0, 0.1, 0.15, 0.2, 0.33, 0.4, 0.5):
        assert t(x) == pytest.approx(float(np.interp(x, t.x, t.y)))
    assert np.allclose(t(np.array([0.15, 0.3])), [2.0, 1.5])


def test_match_range():
    v = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    # 5 % crossed halfway between 0.1 and 0.2 (0.08 -> 0.02) and a quarter of the way from
    # 0.4 to 0.5 (0.04 -> 0.08)
    assert match_range(v, np.array([0.08, 0.02, 0.01, 0.04, 0.08])) == pytest.approx((0.15, 0.425))
    assert match_range(v, np.full(5, 0.01)) == (0.1, 0.5)
    assert all(np.isnan(match_range(v, np.full(5, 0.2))))


def test_area_two_lines(tmp_path):
    # device: 1 finger of l = 42 nm = 2 gates in series, + 1 diffusion break = 3 gate pitches
    #   3 x 0.054 um x (4 fins x 0.027 um) = 0.017496 um^2
    # capacitor: 3 fF at 2 fF/um^2 = 1.5 um^2; the wiring capacitor counts nothing
    p = tmp_path / "two.sp"
    p.write_text("* two devices\n.subckt two a b VSS\nN1 a b VSS VSS nmos_lvt nfin=4 l=42n\n"
                 "C1 a VSS {3f*cscale}\nCw a 0 {cwire}\n.ends\n")
    r = area.analog_area_um2(str(p))
    assert r["parts"]["two"]["devices"] == pytest.approx(0.017496)
    assert r["parts"]["two"]["capacitors"] == pytest.approx(1.5)
    assert r["total"] == pytest.approx(1.517496)


def test_area_hierarchy_and_count(tmp_path):
    # a helper subckt with a parameter, used twice; the cell counted twice by the wiring netlist
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt inv a y VDD VSS n=1\nNp y a VDD VDD pmos_lvt nfin={n} l=21n\n"
                     "Nn y a VSS VSS nmos_lvt nfin={n} l=21n\n.ends\n"
                     ".subckt buf a y VDD VSS\nX1 a m VDD VSS inv n=2\nX2 m y VDD VSS inv n=1\n"
                     "R1 m VSS {2k*rscale}\n.ends\n")
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a y z VDD VSS\nXa a y VDD VSS buf\nXb y z VDD VSS buf\n.ends\n")
    # devices: l = 21 nm, one gate + one diffusion break: 2 x 0.054 um x 0.027 um a fin,
    #   (2 + 2 + 1 + 1) fins: 0.017496 um^2
    # resistor: 2 squares x 2 x 0.01 um^2 = 0.04 um^2
    r = area.analog_area_um2(str(cells), top_path=str(top))
    assert list(r["cells"]) == ["buf"] and r["count"]["buf"] == 2
    assert r["parts"]["buf"]["devices"] == pytest.approx(0.017496)
    assert r["parts"]["buf"]["resistors"] == pytest.approx(0.04)
    assert r["total"] == pytest.approx(2 * 0.057496)


def test_area_unknown_element(tmp_path):
    p = tmp_path / "bad.sp"
    p.write_text(".subckt bad a\nD1 a 0 dmod\n.ends\n")
    with pytest.raises(ValueError, match=r"bad: element D1 has no area rule"):
        area.analog_area_um2(str(p))

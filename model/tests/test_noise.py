"""Checks of the jitter estimate's loop shaping, integration and input checks (no ngspice)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model import noise  # noqa: E402
from model.ctx import ngrun  # noqa: E402

F0 = 4e9
# N = 16, C1 = 1.2 pF, K_V = 17.6 GHz/V: I_CP1 = 6.729 uA gives fN = 12.5 MHz (closed form)
LOOP = dict(fn_hz=12.5e6, zeta=0.75, ndiv=16, f_ref=250e6, i_cp1=6.729e-6, i_cp2=57.56e-6,
            k_v=17.6e9, k_vbp=13.1e9, gm_b=0.4e-3, c1=1.2e-12, c2=70e-15, t_rst=30e-12)
OP = dict(band=3, vctrl=0.233, vbp=0.232, vbn=0.393, f0=F0, ndiv=16)


def test_vco_noise_high_passed_at_fn():
    f = np.logspace(4, 9, 501)
    hv2 = np.abs(noise.shaping(LOOP, f)["vco"]) ** 2
    fn = LOOP["fn_hz"]
    low = f < fn / 30
    # second order: (f/fN)^4 well below fN
    assert np.allclose(hv2[low], (f[low] / fn) ** 4, rtol=0.1)
    assert abs(hv2[-1] - 1) < 0.03            # C2's pole lifts it a little near 1 GHz
    corner = f[np.nonzero(hv2 > 0.5)[0][0]]
    assert 0.5 * fn < corner < 1.5 * fn


def test_pump_current_low_passed_to_2pi_n_over_icp():
    f = np.logspace(3, 9, 601)
    h1 = np.abs(noise.shaping(LOOP, f)["vctrl"])
    in_band = 2 * math.pi * LOOP["ndiv"] / LOOP["i_cp1"]      # rad/A
    assert abs(h1[0] / in_band - 1) < 0.01
    # beyond fN it falls as 1/f^2
    k = np.argmin(abs(f - 10 * LOOP["fn_hz"]))
    j = np.argmin(abs(f - 30 * LOOP["fn_hz"]))
    assert h1[k] / in_band < 0.03
    assert 8 < h1[k] / h1[j] < 10


def test_resistor_pump_peaks_near_fn():
    f = np.logspace(4, 9, 501)
    h2 = np.abs(noise.shaping(LOOP, f)["vbp"])
    peak = f[np.argmax(h2)]
    assert 0.3 * LOOP["fn_hz"] < peak < 3 * LOOP["fn_hz"]
    # a zero at dc below fN, 1/f above (the resistor pump acts through VBP alone)
    assert h2[0] < 0.01 * h2.max()
    k = np.argmin(abs(f - 10 * LOOP["fn_hz"]))
    j = np.argmin(abs(f - 30 * LOOP["fn_hz"]))
    assert 2.6 < h2[k] / h2[j] < 3.4


def test_flat_minus_100_dbc_integrates_to_5_627_ps():
    # L = -100 dBc/Hz flat from 10 kHz to 100 MHz: S_phi = 2e-10 rad^2/Hz,
    # sigma = sqrt(2e-10 * 99.99e6) / (2 pi 4 GHz) = 0.141414 / 2.51327e10 = 5.6266 ps
    f = np.logspace(4, 8, 401)
    sigma = noise.rms_jitter(f, np.full(len(f), 2e-10), F0)
    assert abs(sigma - 5.6266e-12) < 0.001e-12


def test_pulsed_white_current_keeps_duty_share():
    # white noise that flows t_on every REF period: d * S in the band, d = t_on * f_ref
    f = np.logspace(4, 13, 2000)
    s = noise._fold(f, np.full(len(f), 1e-24), 30e-12, 250e6)
    assert abs(s[0] / (0.0075 * 1e-24) - 1) < 0.05


def test_phase_weights_and_periodic_interpolation():
    x = np.array([0.9, 0.1, 0.3, 0.55])
    w = noise._weights(x)
    assert abs(w.sum() - 1) < 1e-12
    assert abs(w[0] - 0.5 * (0.2 + 0.35)) < 1e-12
    y = noise._periodic_interp(np.array([0.0, 0.95]), x, np.array([1.0, 3.0, 5.0, 7.0]))
    assert np.allclose(y, [2.0, 1.5])


RING = """
.subckt ring VBP VBN B0 B1 B2 OP ON VDD VSS
X1 ON OP p1 n1 VBP VBN VBF VDD VSS ring_stage
X2 p1 n1 p2 n2 VBP VBN VBF VDD VSS ring_stage
X3 p2 n2 OP ON VBP VBN VBF VDD VSS ring_stage
Xc1 p1 T1 T2 VSS ring_caps
Xdec B0 B1 T1 T2 VDD VSS ring_dec
+
.ends
"""


def test_ring_plan_and_exposed_copy():
    ports, stages, caps, dec = noise.ring_plan(RING)
    assert ports[:2] == ["vbp", "vbn"]
    assert [s[1][2] for s in stages] == ["p1", "p2", "op"]
    assert caps[0][1][0] == "p1" and dec == ["xdec"]
    sub = noise.expose(RING, "ring", "ring_x", ["p1", "vbf"], drop=dec)
    assert sub.splitlines()[0].split()[-2:] == ["p1", "vbf"]
    assert "Xdec" not in sub
    with pytest.raises(ngrun.SimError, match="no node"):
        noise.expose(RING, "ring", "ring_x", ["nosuchnode"])


@pytest.mark.parametrize("op, loop, words", [
    ({k: v for k, v in OP.items() if k != "vctrl"}, LOOP, "op has no 'vctrl'"),
    (OP, dict(LOOP, zeta=float("nan")), "loop['zeta'] = nan is not finite"),
    (OP, dict(LOOP, k_v="17.6 GHz/V"), "is not a number"),
    (OP, dict(LOOP, c1=-1.2e-12), "must be positive"),
    (dict(OP, band=9), LOOP, "not a band"),
    (OP, dict(LOOP, t_rst=5e-9), "not inside a REF period"),
    (dict(OP, ndiv=8), LOOP, "differ"),
    ([1, 2], LOOP, "op must be a dict"),
])
def test_garbled_input_fails_before_any_run(op, loop, words):
    with pytest.raises(ValueError, match=words.replace("[", r"\[").replace("]", r"\]")):
        noise.estimate(None, op, loop)

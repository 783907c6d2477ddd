"""Seeded mismatch writer (F9, second review case 1)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import mismatch  # noqa: E402

LIB = """* cells
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt nfin=2 l=21n
Nn Y A VSS VSS nmos_lvt nfin=1 l=21n
Cy Y 0 {cwire}
.ends inv
.subckt buf2 A Y VDD VSS
X1 A m VDD VSS inv
X2 m Y VDD VSS inv
.ends buf2
.subckt sized A Y VDD VSS nf=1
Nn Y A VSS VSS nmos_lvt nfin={nf} l=21n
.ends sized
"""


def deck(body):
    return "* test deck\n.include header\nVdd vdd 0 0.7\n%s\n.control\nnoise v(y) vdd\n.endc\n.end\n" % body


def draws_of(text):
    return {w[0]: float(w[-1].split("=")[1]) for w in (s.split() for s in text.splitlines())
            if w and w[0][0] in "Nn" and w[-1].startswith("delvtrand=")}


def test_instances_of_one_subcircuit_draw_apart():
    text, draws = mismatch.flatten(deck("Xa in o1 vdd 0 inv\nXb in o2 vdd 0 inv"), LIB, 7)
    d = draws_of(text)
    assert set(d) == {"N.xa.Np", "N.xa.Nn", "N.xb.Np", "N.xb.Nn"}
    assert d["N.xa.Nn"] != d["N.xb.Nn"] and d["N.xa.Np"] != d["N.xb.Np"]
    assert "xa.m" not in text and "C.xa.Cy o1 0 {cwire}" in text


def test_nested_instances_hierarchical_names():
    text, _ = mismatch.flatten(deck("Xbuf in y vdd 0 buf2"), LIB, 1)
    assert "N.xbuf.x1.Nn xbuf.m in 0 0 nmos_lvt" in text
    assert "N.xbuf.x2.Nn y xbuf.m 0 0 nmos_lvt" in text


def test_seed_repeats_and_changes():
    d = deck("Xa in o1 vdd 0 inv\nXb in o2 vdd 0 inv")
    assert mismatch.flatten(d, LIB, 3)[0] == mismatch.flatten(d, LIB, 3)[0]
    assert mismatch.flatten(d, LIB, 3)[0] != mismatch.flatten(d, LIB, 4)[0]


def test_sigma_reads_nfin_nf_m_of_the_line():
    lib = LIB + ".subckt big A Y VSS\nNn Y A VSS VSS nmos_lvt nfin=4 nf=2 m=3 l=21n\n.ends big\n"
    _, draws = mismatch.flatten(deck("Xa in y 0 big\nXs in y vdd 0 sized nf=16\nXt in y vdd 0 sized"),
                                lib, 1)
    sig = {d[0]: d[2] for d in draws}
    assert sig["N.xa.Nn"] == pytest.approx(15e-3 / math.sqrt(24))
    assert sig["N.xs.Nn"] == pytest.approx(15e-3 / 4)
    assert sig["N.xt.Nn"] == pytest.approx(15e-3)


def test_sigma_scales_with_fins_in_the_draws():
    lib = LIB + ".subckt f1 A Y VSS\nNn Y A VSS VSS nmos_lvt nfin=1 l=21n\n.ends f1\n"
    lib += ".subckt f16 A Y VSS\nNn Y A VSS VSS nmos_lvt nfin=16 l=21n\n.ends f16\n"
    body = "\n".join("Xa%d in y 0 f1\nXb%d in y 0 f16" % (k, k) for k in range(2000))
    _, draws = mismatch.flatten(deck(body), lib, 11)
    a = np.array([d[3] for d in draws if ".xa" in d[0]])
    b = np.array([d[3] for d in draws if ".xb" in d[0]])
    assert np.std(a) == pytest.approx(15e-3, rel=0.06)
    assert np.std(a) / np.std(b) == pytest.approx(4.0, rel=0.1)


@pytest.mark.parametrize("line", [
    "Nbad y a 0 nmos_lvt nfin=1 l=21n",          # three nodes
    "Nbad y a 0 0 nmos_lvt nfin=two l=21n",      # a fin count that is no number
    "Nbad y a 0 0 nmos_lvt nfin={nfx} l=21n",    # an unknown parameter
    "Nbad y a 0 0 nmos_lvt nfin=0 l=21n",        # no fins
    "Nbad y a 0 0 nmos_lvt 1 l=21n",             # a value without its name
    "Ebad y 0 a 0 2",                            # an element the writer does not read
])
def test_unparsed_device_line_fails(line):
    lib = LIB + ".subckt bad A Y VSS\n%s\n.ends bad\n" % line
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(deck("Xa in y 0 bad"), lib, 1)


def test_undefined_subcircuit_and_port_count_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(deck("Xa in y vdd 0 nosuch"), LIB, 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.flatten(deck("Xa in y 0 inv"), LIB, 1)


def test_control_block_kept():
    text, _ = mismatch.flatten(deck("Xa in y vdd 0 inv"), LIB, 1)
    assert "noise v(y) vdd" in text

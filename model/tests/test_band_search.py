"""Checks of band search's model: its choice and the logic's verdict on it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model import band_search  # noqa: E402

F_REF = 250e6


def presets(f0, step=1.25):
    """Band b presets at f0 step**b."""
    return {b: f0 * step ** b for b in range(8)}


def test_band0_fast_is_judged_by_reach():
    # ff, 125 C, 0.735 V: band 0 at 2.572 GHz counts 82 at N = 8
    band, seen = band_search.search(presets(2.572e9), 8)
    assert band == 0 and seen[0] == 82
    assert band_search.verdict(band, seen) == "reach"


def test_band7_slow_is_judged_by_reach():
    # ss_cold at 0.3 fF: band 7 at 3.048 GHz counts 48 at N = 16
    band, seen = band_search.search(presets(3.048e9 / 1.25 ** 7), 16)
    assert band == 7 and seen[7] == 48
    assert band_search.verdict(band, seen) == "reach"


def test_inner_band_beyond_tolerance_fails():
    # bands an octave apart: N = 12's 3 GHz between 2 and 4 GHz, either more than 12 counts off
    band, seen = band_search.search(presets(1.0e9, 2.0), 12)
    assert 0 < band < 7
    assert abs(seen[band] - band_search.WINDOW) > band_search.CAL_TOL
    assert band_search.verdict(band, seen) == "calfail"


def test_end_band_toward_the_middle_fails():
    # band 0 counting slow beyond tolerance has a faster band: no reach rule
    seen = {0: 40, 1: 90}
    assert band_search.verdict(0, seen) == "calfail"
    seen = {7: 90, 6: 40}
    assert band_search.verdict(7, seen) == "calfail"


def test_within_tolerance_is_ok():
    for n in range(8, 17):
        band, seen = band_search.search(presets(1.27e9), n)
        assert abs(seen[band] - band_search.WINDOW) <= band_search.CAL_TOL
        assert band_search.verdict(band, seen) == "ok"

"""Stand-in of the logic's band search (architecture, section Logic), until the RTL takes over."""
import csv
import math
import os

F_REF = 250e6
WINDOW = 64           # REF cycles a count
CAL_TOL = 12          # counts from WINDOW an inner band may preset (the logic's CALFAIL rule)


def count(f_ring, ndiv, f_ref=F_REF):
    """FB edges in WINDOW REF cycles (whole edges only)."""
    return math.floor(WINDOW * f_ring / (ndiv * f_ref))


def search(f_pre, ndiv, f_ref=F_REF):
    """MSB-first over the three band bits (band 7 fastest), then one more count of the
    neighbouring band; keeps the band whose count is nearest WINDOW (F4). f_pre: {band: Hz} at
    V_PRE. Returns (band, counts seen)."""
    seen = {}

    def cnt(b):
        seen[b] = count(f_pre[b], ndiv, f_ref)
        return seen[b]

    band = 0
    for bit in (4, 2, 1):
        if cnt(band | bit) <= WINDOW:      # not too fast: keep the bit
            band |= bit
    if band not in seen:
        cnt(band)
    other = band + 1 if seen[band] <= WINDOW else band - 1
    if 0 <= other <= 7:
        cnt(other)
        if abs(seen[other] - WINDOW) < abs(seen[band] - WINDOW):
            band = other
    return band, seen


def verdict(band, seen):
    """The logic's judgement of search's band: "ok" within CAL_TOL of WINDOW; "reach" for an end
    band beyond it toward its end (band 0 fast, band 7 slow), which the loop judges, its V_CTRL
    range reaching past the preset; "calfail" for any other band beyond it (no band presets near
    the target)."""
    gap = seen[band] - WINDOW
    if abs(gap) <= CAL_TOL:
        return "ok"
    if (band == 0 and gap > 0) or (band == 7 and gap < 0):
        return "reach"
    return "calfail"


def register_defaults(path=None):
    """K and h[band]: the register block's defaults, the tt characterisation table
    (bench/loop_table_tt.csv)."""
    path = path or os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "bench", "loop_table_tt.csv")
    meta, rows = {}, []
    with open(path) as fh:
        for line in fh:
            if line.startswith("#"):
                if "=" in line:
                    k, v = line[1:].split("=", 1)
                    meta[k.strip()] = v.split("(")[0].strip()
            elif line.strip():
                rows.append(line)
    h = {int(r["band"]): float(r["h"]) for r in csv.DictReader(rows)}
    if len(h) != 8 or "k_dac" not in meta:
        raise ValueError("%s: no h for every band or no k_dac" % path)
    return int(meta["k_dac"]), h


def cpc(k_dac, h, band, ndiv):
    """The main pump's code: round(K h[band] / N) (the logic's reciprocal table)."""
    return int(round(k_dac * h[band] / ndiv))

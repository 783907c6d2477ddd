"""The loop as the logic sees it: model/loop.py advanced one REF cycle at a time, driven by the
RTL's outputs, on one corner's measured blocks (model/plant/CORNER.json)."""
import json
import math
import os

import numpy as np


def _plain(x):
    """Measurement dicts as JSON: arrays to lists, integer keys (bands, codes) to strings."""
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple, np.ndarray)):
        return [_plain(v) for v in x]
    if isinstance(x, (np.integer,)):
        return int(x)
    if isinstance(x, (float, np.floating)):
        return float(x)                 # NaN and inf as JSON's NaN, Infinity
    return x


def _keys(d):
    return {int(k) if isinstance(k, str) and k.isdigit() else k: v for k, v in d.items()}


def save_measured(path, ring, blocks):
    """The dicts that fit.make_loop takes, as JSON."""
    with open(path, "w") as fh:
        json.dump({"ring": _plain(ring), "blocks": _plain(blocks)}, fh)


def load_measured(path):
    """ring and blocks back from save_measured's JSON (or a generated plant file)."""
    with open(path) as fh:
        d = json.load(fh, object_hook=_keys)
    return d["ring"], d["blocks"]


# ---- the plant -------------------------------------------------------------------------------

def scaled(ring, factor):
    """The ring with every frequency (and gain) times factor: a plant whose bands all run too slow
    (factor < 1) or too fast."""
    out = dict(ring)
    out["f_pre"] = {b: f * factor for b, f in ring["f_pre"].items()}
    out["f_max"] = ring["f_max"] * factor
    out["bands"] = {}
    for b, bd in ring["bands"].items():
        nb = dict(bd)
        for key in ("f", "k_vbp", "f_dvbp"):
            if key in nb:
                nb[key] = [x * factor for x in nb[key]]
        nb["f_pre"] = bd["f_pre"] * factor
        out["bands"][b] = nb
    return out


class Plant:
    """The loop around the logic, one REF cycle a step. step() takes the logic's outputs after a
    REF edge and returns that cycle's FB edges (s from REF edge 0) and the window flags INW, OUTL
    that the win cell latches at the cycle's end and holds over the next (the architecture, section
    Blocks, win). The loop is model/loop.py's events() under a Control: its equations, its PFD and
    window, with the logic's FL_EN. Bands that band search counts but the model bench did not
    measure over VCTRL have f(V_PRE) only: valid while PRESET holds VCTRL there, and PFD_EN in such
    a band is refused. BIAS_EN low stops the ring (no FB edges); the model has no bias start-up."""

    def __init__(self, ring, blocks, phase=0.3, max_cycles=20000, f_ref=250e6):
        from model import band_search, fit, loop as model_loop
        self._fit, self._loop = fit, model_loop
        self.ring, self.blocks, self.f_ref = ring, blocks, f_ref
        self.k_dac, _ = band_search.register_defaults()
        self.v_pre = float(ring["v_pre"])
        self.notes = []
        self._cache = {}
        self._phase, self._max = float(phase), int(max_cycles)
        self._ev = self._ctl = None
        self._nfb = 0

    # a loop for each band, N and CPC
    def _ring_for(self, band):
        if band in self.ring["bands"]:
            return self.ring, True
        # f(V_PRE) alone: a curve through it, K_V and K_VBP from the nearest measured band
        near = min(self.ring["bands"], key=lambda b: abs(b - band))
        nb = self.ring["bands"][near]
        f_pre = float(self.ring["f_pre"][band])
        r = f_pre / float(nb["f_pre"])
        v = np.asarray(nb["vctrl"], float)
        bd = dict(nb, f=[x * r for x in nb["f"]], k_vbp=[x * r for x in nb["k_vbp"]],
                  f_pre=f_pre)
        f_at = float(np.interp(self.v_pre, v, bd["f"]))
        bd["f"] = [x * f_pre / f_at for x in bd["f"]]  # through f(V_PRE) exactly
        bands = dict(self.ring["bands"])
        bands[band] = bd
        return dict(self.ring, bands=bands), False

    def _blocks_for(self, cpc):
        """The blocks with pump currents for code cpc: a code the model bench did not measure
        scales its nearest measured code's (the DAC is linear in CPC, I_CP1 = CPC 2I_D/K)."""
        pump = self.blocks["pump"]
        if cpc in pump["i_up"]:
            return self.blocks
        near = min(pump["i_up"], key=lambda c: abs(c - cpc))
        p = dict(pump)
        for key in ("i_up", "i_dn"):
            p[key] = dict(pump[key])
            p[key][cpc] = [x * cpc / near for x in pump[key][near]]
        return dict(self.blocks, pump=p)

    def loop_for(self, band, ndiv, cpc):
        key = (band, ndiv, cpc)
        if key not in self._cache:
            ring, measured = self._ring_for(band)
            lp = self._fit.make_loop(ring, self._blocks_for(max(cpc, 1)), ndiv, band, max(cpc, 1),
                                     f_ref=self.f_ref)
            self._cache[key] = (lp, measured)
        return self._cache[key]

    def _apply(self, band, ndiv, cpc, preset, pfd_en, fl_en):
        lp, measured = self.loop_for(int(band), int(ndiv), int(cpc))
        if pfd_en and not measured:
            raise ValueError("plant: PFD enabled in band %d, which the model bench did not measure"
                             " over VCTRL" % band)
        if pfd_en and int(cpc) not in self.blocks["pump"]["i_up"]:
            note = "PFD enabled with CPC %d, not measured: the nearest code's currents scaled" % cpc
            if note not in self.notes:
                self.notes.append(note)
        self._ctl.loop = lp
        self._ctl.preset, self._ctl.pfd_en, self._ctl.fl_en = bool(preset), bool(pfd_en), bool(fl_en)

    def start(self, band, ndiv, cpc, preset=True, pfd_en=False, fl_en=False):
        """REF edge 0 with the logic's outputs at reset; the ring at V_PRE, its first FB edge
        phase x T after REF edge 0."""
        lp, _ = self.loop_for(int(band), int(ndiv), int(cpc))
        self._ctl = self._loop.Control(lp, self.v_pre)
        self._apply(band, ndiv, cpc, preset, pfd_en, fl_en)
        self._ev = self._loop.events(lp, self.v_pre, self._phase / self.f_ref, self._max,
                                     fl_en=bool(fl_en), ctl=self._ctl)
        next(self._ev)
        self._nfb = 0

    @property
    def cycle(self):
        """The cycle the next step runs (REF edges done - 1)."""
        return self._ctl.k - 1

    def step(self, band, ndiv, cpc, preset, pfd_en, fl_en, bias_en=True):
        """One REF cycle with these outputs: (FB edges in it, INW, OUTL latched at its end)."""
        c = self.cycle
        self._apply(band, ndiv, cpc, preset, pfd_en, fl_en)
        self._ctl.rec["en"][c] = bool(pfd_en)
        try:
            next(self._ev)
        except StopIteration:
            raise ValueError("plant: past its %d REF cycles" % self._max)
        rec = self._ctl.rec
        fb = list(rec["t_fb"][self._nfb:])
        self._nfb = len(rec["t_fb"])
        if not bias_en:
            fb = []
        return fb, bool(rec["inw"][c]), bool(rec["outl"][c])

    def record(self, key):
        """A record of the run so far (t_ref, err, vctrl, f_ring, inw, outl, en, over)."""
        return self._ctl.rec[key][:self._ctl.k]

    def jump(self, dt):
        """REF's phase steps by dt (s) from the next REF edge on (a loss of lock)."""
        self._ctl.rec["t_ref"][self._ctl.k:] += float(dt)

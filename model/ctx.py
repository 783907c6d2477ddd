"""Measurement context: a corner's header, netlist and run folder."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import ngrun  # noqa: E402


class Ctx:
    def __init__(self, header, netlist, workdir, corner="tt"):
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.workdir = os.path.abspath(workdir)
        self.corner = corner
        os.makedirs(self.workdir, exist_ok=True)
        self.vdd = ngrun.header_param(self.header, "vdd")
        self.cscale = ngrun.header_param(self.header, "cscale")
        self.rscale = ngrun.header_param(self.header, "rscale")
        self.ring_step = None       # ring decks' longest step, set by measure_ring.presets

    @classmethod
    def from_env(cls, sub=""):
        """From signoff's environment; runs go to $SIGNOFF_DIR/sub."""
        try:
            header, netlist, folder = (os.environ[k] for k in
                                       ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        except KeyError as e:
            raise ngrun.SimError("%s is not set (run through signoff)" % e.args[0])
        return cls(header, netlist, os.path.join(folder, sub) if sub else folder,
                   os.environ.get("SIGNOFF_CORNER", "tt"))

    def incl(self):
        return ".include %s\n.include %s\n" % (self.header, self.netlist)

    def run(self, name, deck, tend=None):
        return ngrun.run(self.workdir, name, deck, tend=tend)

    def data(self, name, names=None):
        return ngrun.wrdata(os.path.join(self.workdir, name + ".dat"), names)

#!/usr/bin/env python3
"""The kit's cells alone under the flow's DRC deck: every cell of the platform's GDS in four
orientations, one layout, one deck run; markers printed by cell and rule."""
import collections
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import flow as flow_bench  # noqa: E402  the deck's rule names, as the flow bench reads them


def build(gds, out):
    ly = db.Layout()
    ly.read(gds)
    names = sorted(c.name for c in ly.top_cells())
    top = ly.create_cell("KIT_ALL")
    pitch_x, pitch_y = int(round(4.0 / ly.dbu)), int(round(1.5 / ly.dbu))   # widest cell 2.6 um
    for i, name in enumerate(names):
        ci = ly.cell(name).cell_index()
        for j, (rot, mirror) in enumerate([(0, False), (0, True), (2, True), (2, False)]):
            at = db.Point((i % 20) * pitch_x, ((i // 20) * 4 + j) * pitch_y)
            top.insert(db.CellInstArray(ci, db.Trans(rot, mirror, at.x, at.y)))
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(out, opt)
    return len(names)


def markers(lyrdb):
    root = ET.parse(lyrdb).getroot()
    names = flow_bench.rule_names(root)
    # the deck reports a cell's own markers once an orientation (cell:r0, cell:m90, ...)
    by_variant = collections.defaultdict(collections.Counter)
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        by_variant[item.findtext("cell") or "?"][names.get(cat, cat)] += 1
    by_cell = collections.defaultdict(collections.Counter)
    for variant, rules in by_variant.items():
        cell = by_cell[variant.split(":")[0]]
        for rule, k in rules.items():
            cell[rule] = max(cell[rule], k)
    return by_cell


def main():
    flow = os.environ.get("FLOW_HOME") or sys.exit("kit_drc: FLOW_HOME is not set")
    plat = os.path.join(flow, "platforms", "asap7")
    out = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "build/kit_drc")
    os.makedirs(out, exist_ok=True)
    gds, rdb = os.path.join(out, "kit_all.gds"), os.path.join(out, "kit_all.lyrdb")
    n = build(os.path.join(plat, "gds", "asap7sc7p5t_28_R_220121a.gds"), gds)
    with open(os.path.join(out, "drc.log"), "w") as log:
        rc = subprocess.call(["klayout", "-zz", "-rd", "in_gds=" + gds, "-rd", "report_file=" + rdb,
                              "-r", os.path.join(plat, "drc", "asap7.lydrc")],
                             stdout=log, stderr=subprocess.STDOUT)
    if rc != 0 or not os.path.isfile(rdb):
        sys.exit("kit_drc: the deck failed (see %s)" % os.path.join(out, "drc.log"))
    by_cell = markers(rdb)
    print("cells = %d" % n)
    print("cells_with_markers = %d" % len(by_cell))
    for cell, rules in sorted(by_cell.items()):
        print("%s: %s" % (cell, ", ".join("%s %d" % rk for rk in sorted(rules.items()))))


if __name__ == "__main__":
    main()

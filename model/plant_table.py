#!/usr/bin/env python3
"""Writes model/plant/PLANT.json, the logic bench's plant at one corner or setting, from a model bench
run: python3 model/plant_table.py RUN_FOLDER CORNER "RUN NAME" [PLANT]. RUN_FOLDER is the run's
--out folder (or the folder holding its measured.json); RUN NAME says the command and date that
made it; PLANT, the file's name, is CORNER unless given (a run with --at temp or vdd)."""
import glob
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit, plant  # noqa: E402


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    folder, corner, run = argv[1:4]
    name = argv[4] if len(argv) == 5 else corner
    hits = [os.path.join(folder, "measured.json")] if os.path.isfile(
        os.path.join(folder, "measured.json")) else \
        sorted(glob.glob(os.path.join(folder, "spec", "model", corner, "measured.json"))
               or glob.glob(os.path.join(folder, "spec", "model", corner + "_*", "measured.json")))
    if len(hits) != 1:
        raise SystemExit("plant_table: no single measured.json for corner %s under %s (%s)"
                         % (corner, folder, hits))
    ring, blocks = plant.load_measured(hits[0])
    # the dicts must build a loop in every band the model bench measured
    for b in ring["bands"]:
        fit.make_loop(ring, blocks, 16, b, min(blocks["pump"]["i_up"]))
    out = {"generated": "by model/plant_table.py from a model bench run; do not edit by hand",
           "by": "python3 model/plant_table.py %s %s \"%s\"%s" % (folder, corner, run,
                                                                  " " + name if name != corner else ""),
           "run": run, "corner": corner, "plant": name,
           "ring": plant._plain(ring), "blocks": plant._plain(blocks)}
    os.makedirs(os.path.join(ROOT, "model", "plant"), exist_ok=True)
    path = os.path.join(ROOT, "model", "plant", name + ".json")
    with open(path, "w") as fh:
        json.dump(out, fh, indent=0)
        fh.write("\n")
    print("wrote %s: bands %s, codes %s" % (path, sorted(ring["bands"]),
                                            sorted(blocks["pump"]["i_up"])))


if __name__ == "__main__":
    main(sys.argv)

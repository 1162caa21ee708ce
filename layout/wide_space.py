import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# name, metal, kit key of the rule
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
for number in range(2, 6):
    RULES += [(f"M{number}.e", f"Metal{number}", "Mn_e"), (f"M{number}.f", f"Metal{number}", "Mn_f")]


class CheckError(Exception):
    pass


def kit_rules(path):
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"cannot read the kit's rule values from {path}: {error}")
    rules = []
    for name, metal, key in RULES:
        try:
            space, width, run = (float(values[k]) for k in (key, key + "_w", key + "_cr"))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path} holds no value for {key}, {key}_w or {key}_cr")
        rules.append((name, metal, width, space, run))
    return rules


def wide_pairs(region, width, space, run, dbu):
    # The kit's deck measures the metal against its own wide part, and KLayout drops a pair of
    # shapes from that check when both lie in both inputs, so two wide shapes are measured here.
    half = round(width / 2 / dbu)
    wide = region.merged().sized(-half).sized(half)
    pairs = wide.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                             round(run / dbu) + 1, None)
    return [pair.to_dtype(dbu) for pair in pairs.each()]


def check(gds, cell, rules):
    if not Path(gds).is_file():
        raise CheckError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds} holds no cell {cell}")

    regions = {}
    for metal, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise CheckError(f"{cell} has no {metal}, so the layer map or the cell is wrong")
        regions[metal] = region

    found = []
    for name, metal, width, space, run in rules:
        for pair in wide_pairs(regions[metal], width, space, run, layout.dbu):
            found.append((name, width, space, run, pair))
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: wide_space.py GDS CELL", file=sys.stderr)
        return 2
    gds, cell = argv[1], argv[2]
    try:
        rules = kit_rules(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RULE_FILE)
        found = check(gds, cell, rules)
    except CheckError as error:
        print(f"wide-space check FAIL: {error}")
        return 1

    for name, width, space, run, pair in found:
        box = pair.bbox()
        print(f"{name}: space {pair.distance():.3f} um between lines wider than {width} um "
              f"over more than {run} um, against {space} um, at ({box.center().x:.3f}, {box.center().y:.3f})")
    checked = ", ".join(name for name, *_ in rules)
    if found:
        print(f"wide-space check FAIL: {len(found)} in {cell} ({checked})")
        return 1
    print(f"wide-space check PASS: none in {cell} ({checked})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

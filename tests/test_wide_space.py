import importlib.util
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

spec = importlib.util.spec_from_file_location("wide_space", Path(__file__).parent.parent / "layout" / "wide_space.py")
wide_space = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wide_space)

KIT_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / wide_space.RULE_FILE


def rules():
    return wide_space.kit_rules(KIT_RULES)


def write(tmp_path, shapes, metals=wide_space.METALS, cell="seg"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for index, (layer, datatype) in enumerate(metals.values()):
        filler = db.DBox(100 + 5 * index, 100, 101 + 5 * index, 101)
        top.shapes(layout.layer(layer, datatype)).insert(filler)
    for metal, box in shapes:
        top.shapes(layout.layer(*wide_space.METALS[metal])).insert(db.DBox(*box))
    path = tmp_path / "seg.gds"
    layout.write(str(path))
    return path


def names(found):
    return sorted(name for name, *_ in found)


# RULE VALUES

def test_kit_values_are_read():
    by_name = {name: (width, space, run) for name, _, width, space, run in rules()}
    assert by_name["M5.e"] == (0.39, 0.24, 1.0)
    assert by_name["M1.e"] == (0.3, 0.22, 1.0)
    assert by_name["M3.f"] == (10.0, 0.6, 10.0)


def test_a_missing_rule_value_fails(tmp_path):
    values = json.loads(KIT_RULES.read_text())
    del values["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(values))
    with pytest.raises(wide_space.CheckError):
        wide_space.kit_rules(path)
    with pytest.raises(wide_space.CheckError):
        wide_space.kit_rules(tmp_path / "none.json")


# SPACES

def test_wide_plates_at_and_under_the_space(tmp_path):
    close = write(tmp_path, [("Metal5", (0, 0, 4, 4)), ("Metal5", (4.21, 0, 8.21, 4))])
    found = wide_space.check(close, "seg", rules())
    assert names(found) == ["M5.e"]
    pair = found[0][-1]
    assert pair.distance() == pytest.approx(0.21)
    assert pair.bbox().center().x == pytest.approx(4.105)
    assert pair.bbox().center().y == pytest.approx(2.0)


# metal, width, length, space: two equal lines side by side, and the rule that they break
PAIRS = [
    ("Metal5", 4.0, 4.0, 0.24, []),
    ("Metal4", 0.5, 0.9, 0.21, []),
    ("Metal4", 0.5, 1.2, 0.21, ["M4.e"]),
    ("Metal2", 0.38, 3.0, 0.21, []),
    ("Metal2", 0.4, 3.0, 0.21, ["M2.e"]),
    ("Metal1", 0.35, 3.0, 0.23, []),
    ("Metal1", 0.35, 3.0, 0.21, ["M1.e"]),
    ("Metal3", 0.45, 3.0, 0.23, ["M3.e"]),
    ("Metal5", 12.0, 12.0, 0.5, ["M5.f"]),
]


@pytest.mark.parametrize("metal, width, length, space, broken", PAIRS)
def test_thresholds_and_values_of_each_metal(tmp_path, metal, width, length, space, broken):
    shapes = [(metal, (0, 0, width, length)), (metal, (width + space, 0, 2 * width + space, length))]
    assert names(wide_space.check(write(tmp_path, shapes), "seg", rules())) == broken


def test_the_main_entry_fails_on_a_space(tmp_path, capsys):
    close = write(tmp_path, [("Metal5", (0, 0, 4, 4)), ("Metal5", (4.21, 0, 8.21, 4))])
    assert wide_space.main(["wide_space.py", str(close), "seg"]) == 1
    assert "M5.e: space 0.210 um" in capsys.readouterr().out


# INPUTS

def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(wide_space.CheckError):
        wide_space.check(tmp_path / "none.gds", "seg", rules())

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(wide_space.CheckError):
        wide_space.check(garbled, "seg", rules())

    good = write(tmp_path, [])
    with pytest.raises(wide_space.CheckError):
        wide_space.check(good, "other", rules())

    no_metal5 = {k: v for k, v in wide_space.METALS.items() if k != "Metal5"}
    with pytest.raises(wide_space.CheckError):
        wide_space.check(write(tmp_path, [], metals=no_metal5), "seg", rules())

    assert wide_space.main(["wide_space.py", str(garbled), "seg"]) == 1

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

    clear = write(tmp_path, [("Metal5", (0, 0, 4, 4)), ("Metal5", (4.24, 0, 8.24, 4))])
    assert wide_space.check(clear, "seg", rules()) == []


def test_run_length_and_width_thresholds(tmp_path):
    short = write(tmp_path, [("Metal4", (0, 0, 0.5, 0.9)), ("Metal4", (0.71, 0, 1.21, 0.9))])
    assert wide_space.check(short, "seg", rules()) == []
    long = write(tmp_path, [("Metal4", (0, 0, 0.5, 1.2)), ("Metal4", (0.71, 0, 1.21, 1.2))])
    assert names(wide_space.check(long, "seg", rules())) == ["M4.e"]

    narrow = write(tmp_path, [("Metal2", (0, 0, 0.38, 3)), ("Metal2", (0.59, 0, 0.97, 3))])
    assert wide_space.check(narrow, "seg", rules()) == []
    wide = write(tmp_path, [("Metal2", (0, 0, 0.4, 3)), ("Metal2", (0.61, 0, 1.01, 3))])
    assert names(wide_space.check(wide, "seg", rules())) == ["M2.e"]


def test_each_metal_keeps_its_own_values(tmp_path):
    first = write(tmp_path, [("Metal1", (0, 0, 0.35, 3)), ("Metal1", (0.58, 0, 0.93, 3))])
    assert wide_space.check(first, "seg", rules()) == []
    first = write(tmp_path, [("Metal1", (0, 0, 0.35, 3)), ("Metal1", (0.56, 0, 0.91, 3))])
    assert names(wide_space.check(first, "seg", rules())) == ["M1.e"]
    third = write(tmp_path, [("Metal3", (0, 0, 0.45, 3)), ("Metal3", (0.68, 0, 1.13, 3))])
    assert names(wide_space.check(third, "seg", rules())) == ["M3.e"]


def test_very_wide_lines(tmp_path):
    plates = write(tmp_path, [("Metal5", (0, 0, 12, 12)), ("Metal5", (12.5, 0, 24.5, 12))])
    assert names(wide_space.check(plates, "seg", rules())) == ["M5.f"]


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

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = """* cell
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=0.5u w=1u l=0.13u pre_layout=0
C0 d vss 1.5f
X1 s g d vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.13u pre_layout=0
X2 d g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=0.5u w=1u l=0.13u pre_layout=0
.ends cell
"""


def test_parallel_fingers_become_one_device():
    out = merge_fingers.merge(FINGERS.splitlines())
    devices = [line for line in out if "sg13_lv_nmos" in line]
    assert len(devices) == 2
    merged = devices[0].split()
    assert merged[:4] == ["X0", "d", "g", "s"]
    params = dict(word.split("=") for word in merged[6:])
    assert float(params["w"]) == pytest.approx(3e-6)
    assert float(params["ad"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(params["as"]) == pytest.approx(0.1e-12 + 0.3e-12)
    assert float(params["ps"]) == pytest.approx(0.5e-6 + 2e-6)
    assert params["ng"] == "2"
    assert "C0 d vss 1.5f" in out


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s vss sg13_lv_nmos ad=two pd=1u as=0.1p ps=0.5u w=1u l=0.13u"])

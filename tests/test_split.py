from pathlib import Path

import pytest

from rtwo import split

ROOT = Path(__file__).parent.parent


def test_parts_of_a_known_split():
    # The first cut's split at typical: -823 in all, -340 with the bias held, -221 with the
    # buffers held, +235 with both held.
    found = split.parts({"none": -823, "bias": -340, "buffers": -221, "both": 235})
    assert found["bias"] == -483
    assert found["buffers"] == -602
    assert found["ring"] == 235
    assert found["interaction"] == pytest.approx(27)


def test_held_parts_move_to_vfix():
    both = split.netlist("both", ROOT)
    assert "xbias vfix vbn vplate vss rtwo_bias" in both
    # the tap segments' buffer supply, while the dummies' stays on vss
    assert both.count(" vfix vbn vplate vss rtwo_span") == 4
    assert both.count(" vss vbn vplate vss rtwo_span") == 4
    assert "rtwo_top_both" in both and "rtwo_seg_both" in both
    plain = split.netlist("none", ROOT)
    assert "vfix vss" not in plain and "xbias vfix" not in plain


def test_a_lost_supply_pin_fails(tmp_path):
    for source in split.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text((ROOT / source).read_text().replace("xbias vddr", "xbias vdd"))
    with pytest.raises(ValueError, match="bias"):
        split.netlist("bias", tmp_path)


def test_report_needs_every_run(tmp_path):
    for corner in split.CORNERS:
        for variant in split.VARIANTS:
            (tmp_path / f"{corner}_{variant}.log").write_text(f"{variant} {corner}: push_signed_mhz_per_v=-100, drift_mhz=1\n")
    assert "| tt | -100 | +0 | +0 | -100 | +0 |" in split.report(tmp_path)
    (tmp_path / "slow_both.log").write_text("both slow: drift_mhz=1\n")
    with pytest.raises(ValueError, match="slow_both"):
        split.report(tmp_path)

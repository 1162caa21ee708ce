import numpy as np
import pytest

from rtwo import powersplit
from rtwo.wave import WaveformError

from synth import SUPPLY, ring, times, write

SEGMENT = """* rtwo_seg, extracted by Magic
.subckt rtwo_seg ap an kp kn bp bn sp sn tp tn b0 b1 b2 b3 vddr vbuf vbn vss
X0 ap xamp_gate_p vddr vddr sg13_lv_pmos w=2.4e-05 l=0.13u ng=8
X1 tp xbufp_gp vbuf vbuf sg13_lv_pmos w=2.1e-05 l=0.13u ng=12
X2 vbuf xbufn_gp tn vbuf sg13_lv_pmos w=2.1e-05 l=0.13u ng=12
X3 vddr b1 xbank_drive1 vddr sg13_lv_pmos w=1e-06 l=0.13u ng=1
X4 ap sn vss vss sg13_lv_nmos w=2.4e-05 l=0.13u ng=12
X5 xamp_vbp xamp_vbp vddr vddr sg13_lv_pmos w=3e-06 l=0.13u ng=3
X6 vddr vss cap_cmim l=20u w=20u
C0 ap vddr 1e-15
.ends
"""


def test_each_supply_terminal_goes_to_its_part():
    text = powersplit.split_netlist(SEGMENT)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XCv"}
    assert lines["X0"][1:5] == ["ap", "xamp_gate_p", "vddr_amp", "vddr"]
    assert lines["X1"][3] == "vddr_bufp" and lines["X1"][4] == "vbuf"
    assert lines["X2"][1] == "vddr_bufn" and lines["X2"][3] == "tn"
    assert lines["X3"][1] == "vddr_bank"
    assert lines["X5"][3] == "vddr_amp" and lines["X5"][4] == "vddr"
    # devices off vddr, the decap and the parasitics keep their nets
    assert lines["X4"][1:5] == ["ap", "sn", "vss", "vss"]
    assert lines["X6"][1:3] == ["vddr", "vss"] and lines["C0"][1:3] == ["ap", "vddr"]
    for part, supply in (("amp", "vddr"), ("bank", "vddr"), ("bufp", "vbuf"), ("bufn", "vbuf")):
        assert f"vpart_{part} {supply} vddr_{part} 0" in text
    assert ".subckt rtwo_seg_psplit " in text and ".ends rtwo_seg_psplit" in text


@pytest.mark.parametrize("line, message", [
    ("X9 vddr xamp_gate_p xbufp_gp vddr sg13_lv_pmos w=1u l=0.13u", "bufp"),
    ("X9 vddr gate9 net9 vddr sg13_lv_pmos w=1u l=0.13u", "no part"),
])
def test_a_device_of_no_part_or_of_two_fails(line, message):
    with pytest.raises(powersplit.SplitError, match=message):
        powersplit.split_netlist(SEGMENT.replace("C0 ap", f"{line}\nC0 ap"))


def test_a_part_on_both_supplies_fails():
    line = "X9 vddr xbufp_gp tp vddr sg13_lv_pmos w=1u l=0.13u"
    with pytest.raises(powersplit.SplitError, match="both vbuf and vddr"):
        powersplit.split_netlist(SEGMENT.replace("C0 ap", f"{line}\nC0 ap"))


def test_a_segment_without_supply_devices_fails():
    with pytest.raises(powersplit.SplitError, match="no MOS"):
        powersplit.split_netlist(".subckt rtwo_seg ap an vddr vss\nC0 ap vss 1f\n.ends\n")


def test_levels_take_the_probed_segment():
    text = powersplit.levels()
    assert "rtwo_seg_psplit" in text and "rtwo_ring_psplit" in text and "rtwo_bench_psplit" in text
    assert " rtwo_seg\n" not in text and " rtwo_ring " not in text


def write_run(folder, currents, total_mw=28.0):
    """A settled ring whose parts draw the given currents (A) from vddr, a supply that gives total_mw."""
    time = times(stop=3.7e-9)
    columns = {f"v(xb.xtop.xring.{name})": values for name, values in ring(time, 14e9).items()}
    columns["psup"] = np.full_like(time, total_mw * 1e-3)
    for segment in range(8):
        for part in powersplit.PARTS:
            # current from vddr through the probe into its part is positive, as ngspice reports it
            ripple = 1e-7 * np.sin(2 * np.pi * 14e9 * time)
            columns[powersplit.probe(segment, part)] = currents[part][segment] + ripple
    names = list(columns)
    with open(folder / "powersplit.txt", "w") as stream:
        stream.write(" time " + " ".join(names) + "\n")
        for index, value in enumerate(time):
            stream.write(f" {value:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in names) + "\n")


def test_report_adds_each_part_at_the_supply(tmp_path):
    currents = {
        "amp": [1.9e-3] * 8,
        "bufp": [0.5e-3, 0.3e-3] * 4,  # even segments drive taps, odd ones are dummies
        "bufn": [0.6e-3, 0.2e-3] * 4,
        "bank": [1e-6] * 8,
    }
    write_run(tmp_path, currents)
    figures = powersplit.report(tmp_path)
    assert figures["p_amp_mw"] == pytest.approx(8 * 1.9 * SUPPLY, rel=1e-3)
    assert figures["p_tap_buffers_mw"] == pytest.approx(4 * 1.1 * SUPPLY, rel=1e-3)
    assert figures["p_dummy_buffers_mw"] == pytest.approx(4 * 0.5 * SUPPLY, rel=1e-3)
    assert figures["p_bank_drivers_mw"] == pytest.approx(8e-3 * SUPPLY, rel=1e-2)
    assert figures["p_mw"] == pytest.approx(28.0)
    assert figures["p_rest_mw"] == pytest.approx(28.0 - SUPPLY * (15.2 + 4.4 + 2.0 + 0.008), rel=1e-3)


def test_report_fails_on_a_missing_probe(tmp_path):
    currents = {part: [1e-3] * 8 for part in powersplit.PARTS}
    write_run(tmp_path, currents)
    text = (tmp_path / "powersplit.txt").read_text().replace("x5.xseg.vpart_bank", "x5.xseg.vpart_other", 1)
    (tmp_path / "powersplit.txt").write_text(text)
    with pytest.raises(WaveformError, match="vpart_bank"):
        powersplit.report(tmp_path)
    (tmp_path / "powersplit.txt").unlink()
    with pytest.raises(WaveformError):
        powersplit.report(tmp_path)

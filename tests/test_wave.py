from pathlib import Path

import numpy as np
import pytest

from rtwo.wave import WaveformError, load, short_name

from synth import write

CASES = Path(__file__).parent / "cases"


def test_names_lose_probe_and_hierarchy():
    assert short_name("v(xb.xtop.xring.a1p)") == "a1p"
    assert short_name("v(xb.xtop.a0p)") == "a0p"
    assert short_name("v(xb.xtop.xring.x3.m2n)") == "x3.m2n"
    assert short_name("v(xb.tap5)") == "tap5"
    assert short_name("psup") == "psup"


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    write(tmp_path / "ok.txt", time, {"a0p": np.sin(time * 1e10), "tap0": np.cos(time * 1e10)})
    waves = load(tmp_path / "ok.txt")
    assert waves.time == pytest.approx(time)
    assert waves["tap0"] == pytest.approx(np.cos(time * 1e10))
    with pytest.raises(WaveformError):
        waves["tap9"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        load(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["garbled.txt", "ragged.txt", "no_header.txt", "two_times.txt", "empty.txt"])
def test_damaged_tables_fail(case):
    with pytest.raises(WaveformError):
        load(CASES / case)


def test_time_must_increase(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    time[20] = time[19]
    write(tmp_path / "stuck.txt", time, {"a0p": np.zeros(50)})
    with pytest.raises(WaveformError):
        load(tmp_path / "stuck.txt")

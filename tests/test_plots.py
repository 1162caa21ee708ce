import numpy as np
import pytest

from rtwo import plots
from rtwo.wave import WaveformError

from synth import SUPPLY, ring, times, write

EXTRACTED_CELLS = "* The cells of bench x\n* rtwo_seg, extracted by the project\n* rtwo_seg\n.subckt rtwo_seg ap an\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench x\n* rtwo_seg\n.subckt rtwo_seg ap an\n.ends\n"


def bench_folder(root, bench, corner="tt", cells=EXTRACTED_CELLS):
    folder = root / "build" / "signoff" / "rtwo" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C, res typ\n")
    return folder


def rotating(freq, stop=3e-9, supply=SUPPLY, **options):
    time = times(stop=stop)
    columns = ring(time, freq, **options)
    columns["vdd"] = np.full_like(time, supply)
    return time, columns


def starting(stop=4e-9):
    time = times(stop=stop)
    grow = 1 / (1 + np.exp(-(time - 1.5e-9) / 0.1e-9))
    columns = ring(time, 14e9, grow=grow)
    columns["en"] = SUPPLY / (1 + np.exp(-(time - 0.2e-9) / 10e-12))
    columns["ready"] = SUPPLY / (1 + np.exp(-(time - 2.5e-9) / 20e-12))
    return time, columns


def sweep_folder(root, failed=()):
    """Sweep tables of every corner, with nan for the (corner, code) runs in failed."""
    folder = root / "sweep"
    folder.mkdir()
    for corner in plots.CORNERS:
        rows = ["code,freq_hz,model_hz"]
        for code in range(16):
            freq = "nan" if (corner, code) in failed else f"{12.7e9 + code * 173e6:.1f}"
            rows.append(f"{code},{freq},{12.7e9 + code * 172e6:.1f}")
        (folder / f"{corner}.csv").write_text("\n".join(rows) + "\n")
    return folder


def is_png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# PLOTS FROM SYNTHETIC TABLES

def test_startup_writes_png(tmp_path):
    folder = bench_folder(tmp_path, "startup", "slow")
    write(folder / "startup.txt", *starting())
    plots.startup(folder / "startup.txt", tmp_path / "startup.png")
    assert is_png(tmp_path / "startup.png")


def test_taps_writes_png(tmp_path):
    folder = bench_folder(tmp_path, "tune")
    write(folder / "tune_c8.txt", *rotating(14e9))
    plots.taps(folder / "tune_c8.txt", tmp_path / "taps.png")
    assert is_png(tmp_path / "taps.png")


def test_pushing_writes_png(tmp_path):
    folder = bench_folder(tmp_path, "pushing")
    for place, offset in (("stub", 0.0), ("amp", -15e6)):
        write(folder / f"push_{place}_hi.txt", *rotating(14e9 + offset + 8e6, supply=1.22))
        write(folder / f"push_{place}_lo.txt", *rotating(14e9 + offset - 8e6, supply=1.18))
    plots.pushing(folder, tmp_path / "pushing.png")
    assert is_png(tmp_path / "pushing.png")


def test_tuning_writes_png(tmp_path):
    folder = sweep_folder(tmp_path, failed={("fast", 15)})
    assert plots.main(["plots", "tuning", str(folder), str(tmp_path / "tuning.png"), "--segment", "extracted"]) == 0
    assert is_png(tmp_path / "tuning.png")


# SOURCES

def test_segment_from_cells(tmp_path):
    (tmp_path / "extracted.spice").write_text(EXTRACTED_CELLS)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC_CELLS)
    assert plots.segment_source(tmp_path / "extracted.spice") == "extracted segment"
    assert plots.segment_source(tmp_path / "schematic.spice") == "schematic segment"


def test_sweep_segment_from_its_runs(tmp_path):
    folder = sweep_folder(tmp_path)
    with pytest.raises(WaveformError, match="--segment"):
        plots.sweep_source(folder)
    bench_folder(folder, "tune", cells=SCHEMATIC_CELLS)
    assert plots.sweep_source(folder) == "schematic segment"


# MISSING INPUTS

@pytest.mark.parametrize("kind, bench, source", [
    ("startup", "startup", "startup.txt"),
    ("taps", "tune", "tune_c8.txt"),
    ("pushing", "pushing", ""),
])
def test_missing_table_fails(tmp_path, kind, bench, source):
    folder = bench_folder(tmp_path, bench)
    if kind == "pushing":
        write(folder / "push_stub_hi.txt", *rotating(14e9, supply=1.22))
        write(folder / "push_stub_lo.txt", *rotating(14e9, supply=1.18))
    out = tmp_path / "out.png"
    with pytest.raises(WaveformError, match="cannot read"):
        plots.PLOTS[kind](folder / source, out)
    assert not out.exists()
    assert plots.main(["plots", kind, str(folder / source), str(out)]) == 1
    assert not out.exists()


def test_missing_sweep_corner_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    (folder / "slow.csv").unlink()
    out = tmp_path / "tuning.png"
    with pytest.raises(WaveformError, match="slow.csv: no sweep table"):
        plots.tuning(folder, out, "extracted")
    assert not out.exists()


def test_failed_sweep_run_is_a_gap(tmp_path):
    folder = sweep_folder(tmp_path, failed={("slow", 3)})
    tables = {corner: plots.read_sweep(folder / f"{corner}.csv") for corner in plots.CORNERS}
    assert plots.gaps(tables) == ["no transistor run at slow for code 3"]


def test_incomplete_sweep_fails(tmp_path):
    folder = sweep_folder(tmp_path)
    lines = (folder / "tt.csv").read_text().splitlines()
    (folder / "tt.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveformError, match="codes are not 0 to 15"):
        plots.tuning(folder, tmp_path / "tuning.png", "extracted")

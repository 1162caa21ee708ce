"""Readings and tables of the design records."""

import sys
from pathlib import Path

import numpy as np
import pytest

from rtwo import records
from rtwo.wave import WaveformError, Waveforms

from synth import SUPPLY, ring, times, write

ROOT = Path(__file__).parent.parent
MARK = "* rtwo_seg, extracted by the project\n.subckt rtwo_seg\n.ends\n"


def startup_waves(sense=1, swings=None, en_at=0.2e-9, ready_rises=(6.2e-9,), ready_falls=(), stop=9e-9, seed=3):
    """A start-up from noise: en rises at en_at, the ring grows at 3 Np/ns, ready toggles as given."""
    time = times(stop=stop, step=1.4e-12, seed=seed)
    grow = np.minimum(1e-3 * np.exp(3e9 * np.clip(time - en_at, 0, None)), 1.0)
    columns = ring(time, 12.4e9, sense=sense, swings=swings, grow=grow)
    columns["en"] = SUPPLY * (time > en_at)
    ready = np.zeros_like(time)
    for edge in sorted([(at, 1.0) for at in ready_rises] + [(at, 0.0) for at in ready_falls]):
        ready[time > edge[0]] = SUPPLY * edge[1]
    columns["ready"] = ready
    return Waveforms(time, columns, "startup")


def made_run(out, bench, log_name, text, extracted=True, folder_name="tt", deck=""):
    folder = Path(out) / "spec" / bench / folder_name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(MARK if extracted else "* rtwo_seg\n.subckt rtwo_seg\n.ends\n")
    if deck:
        (folder / "run.sp").write_text(deck)
    if text is not None:
        (folder / log_name).write_text(text)
    return folder


# ONE RUN

def test_code_post_reads_the_settled_frequency(tmp_path, capsys):
    time = times(stop=4e-9)
    write(tmp_path / "sweep.txt", time, ring(time, 13.62e9))
    assert records.main(["code", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["f_ghz"]) == pytest.approx(13.62, abs=1e-3)
    assert float(values["forward_db"]) > 40


@pytest.mark.parametrize("sense", [-1, 0])
def test_code_post_fails_without_forward_rotation(tmp_path, capsys, sense):
    time = times(stop=4e-9)
    write(tmp_path / "sweep.txt", time, ring(time, 13.62e9, sense=sense))
    assert records.main(["code", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_code_post_fails_without_its_table(tmp_path, capsys):
    assert records.main(["code", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


@pytest.mark.parametrize("weak", [3, 12])
def test_startup_figures_by_hand(weak):
    swings = np.full(16, 0.5)
    swings[weak] = 0.3
    figures = records.startup_figures(startup_waves(swings=swings))
    assert figures["t_ready_ns"] == pytest.approx(6.0, abs=0.01)
    # one node at 0.3 of 0.5 leaves a backward wave of 0.2 / 16 against a forward one of 7.8 / 16
    assert figures["forward_db"] == pytest.approx(20 * np.log10(7.8 / 0.2), abs=0.1)
    assert figures["swing_min_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["f_ghz"] == pytest.approx(12.4, abs=0.01)
    # the envelope is full from 2.5 ns, long before ready
    assert figures["trip_vpp"] == pytest.approx(1.0, rel=0.01)


def test_startup_trip_swing_while_growing():
    # at 2.0 ns the envelope is exp(3 x 1.8) / 1000 = 0.22 of full, and 0.2 ns earlier 0.12
    figures = records.startup_figures(startup_waves(ready_rises=(2.0e-9,)))
    assert 0.15 < figures["trip_vpp"] < 0.221
    assert figures["t_ready_ns"] == pytest.approx(1.8, abs=0.01)


def test_startup_ready_is_its_rising_edge_after_en():
    # ready glitches high before en, then falls at 3 ns and rises for good at 7 ns
    figures = records.startup_figures(startup_waves(en_at=0.5e-9, ready_rises=(0.1e-9, 7e-9), ready_falls=(3e-9,)))
    assert figures["t_ready_ns"] == pytest.approx(6.5, abs=0.01)


def test_startup_direction_keeps_its_sign():
    figures = records.startup_figures(startup_waves(sense=-1))
    assert figures["forward_db"] < -40
    assert records.startup_status(figures) == "backward"


def test_startup_without_ready_fails():
    with pytest.raises(WaveformError, match="ready never rises"):
        records.startup_figures(startup_waves(ready_rises=()))


def test_startup_status_in_every_combination():
    base = {"t_ready_ns": 19.0, "forward_db": 50.0}
    assert records.startup_status(base) == "met"
    assert records.startup_status({**base, "t_ready_ns": 20.5}) == "late"
    assert records.startup_status({**base, "forward_db": 10.0}) == "not forward"
    assert records.startup_status({"t_ready_ns": 21.0, "forward_db": -30.0}) == "late, backward"


# DECK AND JOB

def test_seeded_deck_sets_the_seed_before_the_transient():
    text = records.seeded_deck(5, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].endswith("noise seed 5")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines.index("setseed 5") == lines.index(".control") + 1
    assert lines.index("setseed 5") < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert f".include {ROOT / 'benches/fixture.spice'}" in lines
    assert "noise=1.3u" in text and "code=0" in text


def test_seeded_deck_needs_one_control_block(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1\n.end\n")
    with pytest.raises(records.RecordError, match="control"):
        records.seeded_deck(1, "h", "n", source=deck)


def test_seeds_refuse_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "NOISE_SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert records.main(["seeds"]) == 1
    assert "NOISE_SEED" in capsys.readouterr().err


def test_seeds_refuse_the_schematic_segment(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt rtwo_seg\n.ends\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "h"), ("NETLIST", tmp_path / "cells.spice"),
                        ("NOISE_SEED", "2.0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert records.main(["seeds"]) == 1
    assert not (tmp_path / "startup.sp").exists()


def test_simulation_errors_are_found():
    assert records.simulation_error("Error_end = 1.5e-07\nNo. of Data Rows : 20") is None
    assert records.simulation_error("x\nError: unknown subckt: rtwo_header\n") == "Error"
    assert records.simulation_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9") == "Timestep too small"


def test_job_keeps_its_log_status_and_cpu(tmp_path):
    log = tmp_path / "one.log"
    busy = "import sys; sum(range(3000000)); print('x = 1'); sys.exit(3)"
    assert records.job(log, [sys.executable, "-c", busy]) == 3
    assert log.read_text() == "x = 1\n"
    assert float(Path(f"{log}.cpu").read_text()) > 0
    assert sys.executable in Path(f"{log}.cmd").read_text()


# READING

def test_read_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f_ghz = 13.5\nsettle_ns = 1.2\nnoise\n")
    assert records.read_figures(path, ("f_ghz",)) == {"f_ghz": 13.5, "settle_ns": 1.2}


@pytest.mark.parametrize("text, message", [
    (None, "no log"),
    ("", "no f_ghz"),
    ("error: frequency still drifts\n", "no f_ghz"),
    ("f_ghz = fast\n", "no f_ghz"),
    ("f_ghz = nan\n", "not finite"),
])
def test_missing_or_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_figures(path, ("f_ghz",))


def model_csv(path, freqs):
    Path(path).write_text("code,freq_hz\n" + "".join(f"{code},{freq}\n" for code, freq in enumerate(freqs)))


def test_model_table_in_code_order(tmp_path):
    path = tmp_path / "table.csv"
    freqs = [12.5e9 + 170e6 * code for code in range(16)]
    lines = ["code,freq_hz"] + [f"{code},{freqs[code]}" for code in reversed(range(16))]
    path.write_text("\n".join(lines) + "\n")
    assert records.read_model_table(path) == freqs


@pytest.mark.parametrize("text, message", [
    (None, "no model table"),
    ("freq_hz,code\n", "header"),
    ("code,freq_hz\n" + "".join(f"{code},13e9\n" for code in range(15)), "not 0 to 15"),
    ("code,freq_hz\n0,-13e9\n", "positive"),
    ("code,freq_hz\n0,thirteen\n", "not a code"),
    ("code,freq_hz\n0,13e9,1\n", "positive"),
])
def test_missing_or_garbled_model_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.read_model_table(path)


def test_run_must_be_on_the_extracted_segment(tmp_path):
    made_run(tmp_path / "a", "code", "post.log", "f_ghz = 13\nsettle_ns = 1\ndrift_mhz = 0.1\n")
    assert records.read_run(tmp_path / "a", "code", "post.log", records.SWEEP_FIGURES)["f_ghz"] == 13
    made_run(tmp_path / "b", "code", "post.log", "f_ghz = 13\nsettle_ns = 1\ndrift_mhz = 0.1\n", extracted=False)
    with pytest.raises(records.RecordError, match="not the extracted"):
        records.read_run(tmp_path / "b", "code", "post.log", records.SWEEP_FIGURES)
    with pytest.raises(records.RecordError, match="0 run folders"):
        records.read_run(tmp_path / "c", "code", "post.log", records.SWEEP_FIGURES)


def test_worst_in_both_orders():
    assert records.worst([0.2, -1.5, None, 0.4]) == -1.5
    assert records.worst([0.4, None, -1.5, 0.2]) == -1.5
    assert records.worst([3.0, 7.0], key=lambda value: value) == 7.0
    assert records.worst([7.0, 3.0], key=lambda value: value) == 7.0
    assert records.worst([None, None]) is None


def test_signed_numbers():
    assert records.signed(-0.0004, 2) == "+0.00"
    assert records.signed(-0.006, 2) == "-0.01"
    assert records.signed(None, 2) == "failed"


def test_steps_keep_their_sign_and_gaps():
    assert records.sweep_steps([10.0, 12.0, 11.0]) == [None, 2.0, -1.0]
    assert records.sweep_steps([10.0, None, 11.0]) == [None, None, None]


def test_startup_summary_takes_the_latest_in_both_orders():
    early = {"t_ready_ns": 15.0, "forward_db": 50.0, "swing_min_v": 0.7, "trip_vpp": 0.62, "a0_early_mv": 0.1}
    late = {"t_ready_ns": 20.4, "forward_db": 30.0, "swing_min_v": 0.63, "trip_vpp": 0.64, "a0_early_mv": 0.2}
    for order in ([early, late], [late, early]):
        text = records.startup_summary([(str(index), figures) for index, figures in enumerate(order)])
        assert "20.40 ns" in text and "30.0 dB" in text and "0.630 V" in text and "1 of them miss" in text


def test_same_waveforms_are_caught():
    figures = {"a0_early_mv": 0.125}
    pairs = records.same_waveforms([("seed 1", figures), ("seed 2", {"a0_early_mv": -0.3}), ("seed 3", figures)])
    assert pairs == [("seed 1", "seed 3")]


# DOCUMENT

def test_section_replaced_in_place_and_others_kept(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text("Design runs\n===========\n\nIntro.\n\nFirst\n-----\n\nOne.\n\nSecond\n------\n\nTwo.\n")
    records.write_section(path, "Third", "Three.")
    records.write_section(path, "First", "One again.")
    text = path.read_text()
    assert text == ("Design runs\n===========\n\nIntro.\n\nFirst\n-----\n\nOne again.\n\nSecond\n------\n\nTwo.\n\n"
                    "Third\n-----\n\nThree.\n")
    records.write_section(path, "Third", "Three.")
    assert path.read_text() == text


# REPORTS

def sweep_folder(tmp_path, transistor, model, failed=()):
    folder = tmp_path / "sweep"
    for corner in records.CORNERS:
        for code in records.CODES:
            out = folder / corner / str(code)
            text = None if code in failed else f"f_ghz = {transistor[code] / 1e9}\nsettle_ns = 1.3\ndrift_mhz = 0.5\n"
            made_run(out, "code", "post.log", text, folder_name=f"{corner}_code_{code}.0")
            if code in failed:
                Path(f"{out}.log").write_text(f"code {corner} code={code}.0: the post of bench code exited with 1: "
                                              "error: frequency still drifts by 3.4 MHz\n")
            Path(f"{out}.log.cpu").write_text("10.0\n")
            Path(f"{out}.log.cmd").write_text(f"signoff sim records/sweep.toml code --at code={code}\n")
            Path(out / "spec" / "code" / f"{corner}_code_{code}.0" / "post.log.cmd").write_text("python3 -m rtwo.records code\n")
        model_folder = made_run(folder / corner / "model", "model", "command.log", "max_step_mhz = 180\n",
                                folder_name=corner)
        model_csv(model_folder / "table.csv", model)
    return folder


def test_sweep_report_by_hand(tmp_path):
    transistor = [12.5e9 + 170e6 * code for code in range(16)]
    model = [freq * 1.01 for freq in transistor]
    model[9] = transistor[9] * 0.98
    rst = tmp_path / "records.rst"
    assert records.sweep_report(sweep_folder(tmp_path, transistor, model), rst) == 0
    text = rst.read_text()
    assert "| 9 | 14.030 | 13.749 | -2.00 | +170 | -249 |" in text
    assert "| 0 | 12.500 | 12.625 | +1.00 |  |  |" in text
    assert "| tt | -2.00 | 170 | 170 | 1.3 | 0 |" in text
    assert "48 jobs took 480 s of CPU" in text.replace("\n", " ")
    assert "extracted segment" in text
    rows = (tmp_path / "sweep" / "slow.csv").read_text().splitlines()
    assert rows[0] == "code,freq_hz,model_hz"
    assert rows[10] == f"9,{transistor[9]:.1f},{model[9]:.1f}"


def test_sweep_report_keeps_a_repeated_run(tmp_path):
    transistor = [12.5e9 + 170e6 * code for code in range(16)]
    folder = sweep_folder(tmp_path, transistor, transistor)
    (folder / "tt" / "model-first.log").write_text("model tt: the command of bench model exited with 1: drifts\n")
    (folder / "tt" / "model-first.log.cpu").write_text("600\n")
    rst = tmp_path / "records.rst"
    assert records.sweep_report(folder, rst) == 0
    text = rst.read_text()
    assert "- tt model: model tt: the command of bench model exited with 1: drifts" in text
    assert "49 jobs took 1080 s of CPU" in text.replace("\n", " ")


def test_sweep_report_records_a_failed_code(tmp_path):
    transistor = [12.5e9 + 170e6 * code for code in range(16)]
    rst = tmp_path / "records.rst"
    assert records.sweep_report(sweep_folder(tmp_path, transistor, transistor, failed=(4,)), rst) == 1
    text = rst.read_text()
    assert "| 4 | failed | 13.180 | failed | failed | +170 |" in text
    assert "tt code 4: code tt code=4.0: the post of bench code exited with 1" in text
    assert "4,nan," in (tmp_path / "sweep" / "fast.csv").read_text()


def seeds_folder(tmp_path, readies, early=None):
    folder = tmp_path / "seeds"
    for seed in records.NOISE_SEEDS:
        out = folder / f"seed{seed}"
        ready = readies.get(seed)
        text = None if ready is None else (
            f"noise_seed = {seed}\nt_ready_ns = {ready}\nforward_db = 48\nswing_min_v = 0.63\ntrip_vpp = 0.62\n"
            f"a0_early_mv = {seed * 0.01 if early is None else early}\n")
        made_run(out, "seeds", "command.log", text, folder_name=f"slow_noise_seed_{seed}.0")
        Path(f"{out}.log").write_text("seeds slow noise_seed=1.0: ...\n")
    return folder


def test_startup_seeds_report_marks_a_late_run(tmp_path):
    readies = {seed: 19.0 + 0.1 * seed for seed in records.NOISE_SEEDS}
    readies[3] = 20.6
    rst = tmp_path / "records.rst"
    assert records.startup_seeds_report(seeds_folder(tmp_path, readies), rst) == 0
    text = rst.read_text()
    assert "| seed 3 | 20.60 | 48.0 | 0.630 | 0.620 | +0.0300 | late |" in text
    assert "| seed 2 | 19.20 |" in text and "| seed 2 | 19.20 | 48.0 | 0.630 | 0.620 | +0.0200 | met |" in text
    assert "20.60 ns after en at the latest" in text.replace("\n", " ")


def test_startup_seeds_report_fails_on_a_lost_run_or_a_seed_that_did_not_take(tmp_path):
    readies = {seed: 19.0 for seed in records.NOISE_SEEDS if seed != 6}
    rst = tmp_path / "records.rst"
    assert records.startup_seeds_report(seeds_folder(tmp_path, readies), rst) == 1
    assert "| seed 6 | failed |" in rst.read_text()
    readies = {seed: 19.0 for seed in records.NOISE_SEEDS}
    assert records.startup_seeds_report(seeds_folder(tmp_path / "again", readies, early=0.25), rst) == 1
    assert "seed did not take" in rst.read_text()


def test_mismatch_samples_follow_signoff_numbering():
    samples = records.mismatch_samples()
    assert len(samples) == 10
    assert samples[:3] == [("draw0", 1), ("draw0", 2), ("draw1", 10001)]
    assert samples[-1] == ("draw4", 40002)


def test_startup_mismatch_needs_the_mismatch_models(tmp_path):
    folder = tmp_path / "mismatch"
    good = ".lib cornerMOSlv.lib mos_ss_mismatch\n"
    for index, (job, sample) in enumerate(records.mismatch_samples()):
        made_run(folder / job, "mismatch", "post.log",
                 f"t_ready_ns = {18 + 0.1 * index}\nforward_db = 50\nswing_min_v = 0.64\ntrip_vpp = 0.61\n"
                 f"a0_early_mv = {index}\n", folder_name=f"slow_sample_{sample}",
                 deck=".lib cornerMOSlv.lib mos_ss\n" if sample == 20001 else good)
    rst = tmp_path / "records.rst"
    assert records.startup_mismatch_report(folder, rst) == 1
    text = rst.read_text()
    assert "| sample 20001 | failed |" in text and "mismatch models" in text
    assert "| sample 40002 | 18.90 | 50.0 | 0.640 | 0.610 |" in text


def test_startup_mismatch_records_a_lost_draw(tmp_path):
    folder = tmp_path / "mismatch"
    folder.mkdir()
    (folder / "draw3.log").write_text("mismatch slow: the run of bench mismatch exited with 1: timestep too small\n")
    rst = tmp_path / "records.rst"
    assert records.startup_mismatch_report(folder, rst) == 1
    text = rst.read_text()
    assert "| sample 30002 | failed |" in text
    assert "sample 30001: mismatch slow: the run of bench mismatch exited with 1" in text
    assert "No run could be read." in text


def test_reverse_report(tmp_path):
    folder = tmp_path / "reverse"
    for corner, db in (("tt", 55.2), ("slow", 12.0), ("fast", 53.2)):
        run = folder / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(MARK)
        (run / "post.log").write_text(f"forward_db = {db}\nf_ghz = 12.7\n")
    rst = tmp_path / "records.rst"
    assert records.reverse_report(folder, rst) == 0
    text = rst.read_text()
    assert "| slow | 12.0 | 12.700 | missed |" in text and "| tt | 55.2 | 12.700 | met |" in text
    (folder / "fast" / "cells.spice").write_text(".subckt rtwo_seg\n.ends\n")
    assert records.reverse_report(folder, rst) == 1
    assert "| fast | failed |" in rst.read_text()


def test_new_sections_keep_their_order(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text("Design runs\n===========\n\nOld\n---\n\nKept.\n")
    order = ("A", "B", "C")
    records.write_section(path, "C", "three", order)
    records.write_section(path, "A", "one", order)
    records.write_section(path, "B", "two", order)
    text = path.read_text()
    assert text.index("Kept.") < text.index("one") < text.index("two") < text.index("three")

"""The behavioural model and the model bench's reading of its one transient."""

import math
from pathlib import Path

import numpy as np
import pytest

from rtwo import model, modelbench
from rtwo.wave import Waveforms, WaveformError

import synth

ROOT = Path(__file__).parent.parent

V0 = 1.2
L_SEG = 80e-12
C_FIXED = 210e-15
DC = (6.5e-15, 13e-15, 26e-15, 52e-15)
K_PUSH = 0.025


def truth(C_fixed=C_FIXED, dC=DC, k_push=K_PUSH):
    return model.Model(V0=V0, C_fixed=C_fixed, dC=dC, k_push=k_push, L_seg=L_SEG)


def runs_of(circuit, check_code=8):
    runs = [model.Run(code, V0, circuit.frequency(code), "fit") for code in model.FIT_CODES]
    runs += [model.Run(8, V0 + dv, circuit.frequency(8, V0 + dv), "fit") for dv in (0.02, -0.02)]
    runs.append(model.Run(check_code, V0, circuit.frequency(check_code), "check"))
    return runs


def test_bits_least_significant_first():
    assert model.bits(1) == (1, 0, 0, 0)
    assert model.bits(8) == (0, 0, 0, 1)
    assert model.bits(13) == (1, 0, 1, 1)
    for bad in (-1, 16, 2.5):
        with pytest.raises(model.ModelError):
            model.bits(bad)


def test_equation_by_hand():
    # code 15 switches every capacitor off: f = 1 / (2 N sqrt(L C_fixed))
    circuit = truth()
    expected = 1 / (16 * math.sqrt(L_SEG * C_FIXED))
    assert circuit.frequency(15) == pytest.approx(expected, rel=1e-12)
    # code 0 adds every dC; 20 mV above V0 adds k_push * 0.02
    expected0 = 1 / (16 * math.sqrt(L_SEG * (C_FIXED + sum(DC)))) * (1 + K_PUSH * 0.02)
    assert circuit.frequency(0, V0 + 0.02) == pytest.approx(expected0, rel=1e-12)
    assert 12e9 < circuit.frequency(0) < circuit.frequency(15) < 16e9


def test_line_inductance_matches_the_netlists():
    ring = (ROOT / "netlist/rtwo_ring.spice").read_text()
    line = (ROOT / "netlist/rtwo_tl.spice").read_text()
    assert ring.count("lseg=201") == 2
    assert "lself={60p*scale}" in line and "kpn lp ln 0.35" in line
    assert model.L_SEG == pytest.approx(60e-12 * 2.01 * 0.65)


def test_fit_recovers_a_known_line():
    runs = runs_of(truth())
    fitted = model.fit(runs, V0, L_seg=L_SEG)
    assert fitted.C_fixed == pytest.approx(C_FIXED, rel=1e-9)
    assert fitted.dC == pytest.approx(DC, rel=1e-7)
    assert fitted.k_push == pytest.approx(K_PUSH, rel=1e-6)
    figures = model.figures(fitted, model.check_run(runs, V0))
    assert figures["mid_error_pct"] < 1e-7
    steps = model.steps(truth().table())
    assert figures["max_step_mhz"] == pytest.approx(np.max(steps) / 1e6)
    assert figures["min_step_mhz"] == pytest.approx(np.min(steps) / 1e6)
    assert np.all(steps > 0)


def test_negative_pushing_keeps_its_sign():
    fitted = model.fit(runs_of(truth(k_push=-K_PUSH)), V0, L_seg=L_SEG)
    assert fitted.k_push == pytest.approx(-K_PUSH, rel=1e-6)


def test_a_wrong_sign_of_pushing_is_caught():
    runs = runs_of(truth())
    fitted = model.fit(runs, V0, L_seg=L_SEG)
    flipped = model.Model(V0=V0, C_fixed=fitted.C_fixed, dC=fitted.dC, k_push=-fitted.k_push, L_seg=L_SEG)
    high = next(run for run in runs if run.vdd_v > V0)
    error = abs(flipped.frequency(8, high.vdd_v) - high.freq_hz) / high.freq_hz * 100
    assert error > 0.09  # 2 k_push 20 mV = 0.1 %
    assert model.figures(fitted, high)["mid_error_pct"] < 1e-6


def test_a_swapped_bit_weight_is_caught():
    # bank bits 2 and 3 drawn with each other's units: the table no longer rises monotonically
    swapped = truth(dC=(DC[0], DC[1], DC[3], DC[2]))
    fitted = model.fit(runs_of(swapped), V0, L_seg=L_SEG)
    figures = model.figures(fitted, model.check_run(runs_of(swapped), V0))
    assert figures["min_step_mhz"] < -100
    # and a right table read with its bits swapped misses the transistors' code 8
    runs = runs_of(truth())
    relabelled = [model.Run({7: 11, 11: 7}.get(run.code, run.code), run.vdd_v, run.freq_hz, run.use) for run in runs]
    figures = model.figures(model.fit(relabelled, V0, L_seg=L_SEG), model.check_run(runs, V0))
    assert figures["mid_error_pct"] > 2


def test_worst_steps_in_both_orders():
    rising = [10.0e9, 10.1e9, 10.3e9]
    assert np.max(model.steps(rising)) == pytest.approx(0.2e9)
    assert np.min(model.steps(rising)) == pytest.approx(0.1e9)
    assert np.min(model.steps(rising[::-1])) == pytest.approx(-0.2e9)


def test_fit_needs_every_bit_and_a_supply_pair():
    runs = runs_of(truth())
    without14 = [run for run in runs if run.code != 14]
    with pytest.raises(model.ModelError, match="code 14"):
        model.fit(without14, V0)
    without_low = [run for run in runs if run.vdd_v >= V0 - 1e-3]
    with pytest.raises(model.ModelError, match="above and one below"):
        model.fit(without_low, V0)
    nominal = [run for run in runs if abs(run.vdd_v - V0) < 1e-3]
    with pytest.raises(model.ModelError, match="k_push"):
        model.fit(nominal, V0)
    with pytest.raises(model.ModelError, match="check run"):
        model.check_run([run for run in runs if run.use == "fit"], V0)


def test_run_table_round_trip(tmp_path):
    runs = runs_of(truth())
    model.write_runs(tmp_path / "runs.csv", runs)
    again = model.read_runs(tmp_path / "runs.csv")
    assert [run.code for run in again] == [run.code for run in runs]
    assert [run.freq_hz for run in again] == pytest.approx([run.freq_hz for run in runs], abs=0.1)


@pytest.mark.parametrize("text, message", [
    (None, "no run table"),
    ("", "header"),
    ("code,vdd,freq_hz,use\n15,1.2,15e9,fit\n", "header"),
    ("code,vdd_v,freq_hz,use\n", "no runs"),
    ("code,vdd_v,freq_hz,use\n15,1.2,fast,fit\n", "not numbers"),
    ("code,vdd_v,freq_hz,use\n15,1.2,15e9\n", "3 fields"),
    ("code,vdd_v,freq_hz,use\n15,1.2,nan,fit\n", "positive"),
    ("code,vdd_v,freq_hz,use\n15,1.2,-15e9,fit\n", "positive"),
    ("code,vdd_v,freq_hz,use\n17,1.2,15e9,fit\n", "code 17"),
    ("code,vdd_v,freq_hz,use\n15,1.2,15e9,guess\n", "use"),
])
def test_missing_or_garbled_run_table_fails(tmp_path, text, message):
    path = tmp_path / "runs.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_runs(path)


# THE BENCH'S RUNS

def write_runs(folder, freqs, tap_offsets=None, drift=None):
    """A table a condition as the deck writes them, each a forward ring at its frequency."""
    time = synth.times(stop=modelbench.run_length(1.2), step=1.4e-12)
    for index, freq in enumerate(freqs):
        extra = drift if drift is not None and drift[0] == index else (None, 0.0)
        columns = synth.ring(time, freq, tap_offsets=tap_offsets, drift=extra[1], tau=20e-9)
        synth.write(folder / modelbench.table_name(index), time, columns)


def test_bench_reads_each_condition_and_fits(tmp_path):
    vdd = 1.2
    freqs = [truth().frequency(code, vdd + step) for code, step, _ in modelbench.CONDITIONS]
    write_runs(tmp_path, freqs)
    states = modelbench.read_conditions(tmp_path, vdd)
    assert [state["freq"] for state in states] == pytest.approx(freqs, rel=2e-6)
    runs, fitted, figures = modelbench.figures(states, vdd)
    assert fitted.k_push == pytest.approx(K_PUSH, rel=0.01)
    assert figures["mid_error_pct"] < 0.01
    assert figures["tap_offset_deg"] < 0.5


def test_bench_measures_tap_offsets_with_their_sign(tmp_path):
    vdd = 1.2
    freqs = [truth().frequency(code, vdd + step) for code, step, _ in modelbench.CONDITIONS]
    given = (0.0, 0.0, 0.0, 6.0, 0.0, -3.0, 0.0, 0.0)
    write_runs(tmp_path, freqs, tap_offsets=given)
    _, fitted, figures = modelbench.figures(modelbench.read_conditions(tmp_path, vdd), vdd)
    assert fitted.offsets_deg == pytest.approx(given, abs=0.3)
    assert fitted.tap_phase(3) == pytest.approx(141.0, abs=0.3)
    assert figures["tap_offset_deg"] == pytest.approx(6.0, abs=0.3)


def test_bench_keeps_conditions_in_their_order(tmp_path):
    vdd = 1.2
    freqs = [truth().frequency(code, vdd + step) for code, step, _ in modelbench.CONDITIONS]
    freqs[3], freqs[4] = freqs[4], freqs[3]  # codes 11 and 7 read in each other's place
    write_runs(tmp_path, freqs)
    _, fitted, figures = modelbench.figures(modelbench.read_conditions(tmp_path, vdd), vdd)
    assert fitted.dC[2] > fitted.dC[3]
    assert figures["mid_error_pct"] > 2


def test_bench_fails_on_an_unsettled_or_missing_run(tmp_path):
    vdd = 1.2
    write_runs(tmp_path, [15e9] * len(modelbench.CONDITIONS), drift=(3, 100e6))
    with pytest.raises(WaveformError, match="code 11"):
        modelbench.read_conditions(tmp_path, vdd)
    write_runs(tmp_path, [15e9] * len(modelbench.CONDITIONS))
    (tmp_path / modelbench.table_name(6)).unlink()
    with pytest.raises(WaveformError, match=r"code 8 at vdd \+20 mV"):
        modelbench.read_conditions(tmp_path, vdd)


def test_bench_refuses_a_schematic_segment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* rtwo_seg\n.subckt rtwo_seg ap an\n.ends\n")
    with pytest.raises(model.ModelError, match="no extracted rtwo_seg"):
        modelbench.run(tmp_path, tmp_path / "header.spice", netlist, 1.2)
    with pytest.raises(model.ModelError, match="no extracted rtwo_seg"):
        modelbench.run(tmp_path, tmp_path / "header.spice", tmp_path / "absent.spice", 1.2)
    assert not (tmp_path / "model.sp").exists()


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert modelbench.main([]) == 1
    assert "$SIGNOFF_DIR" in capsys.readouterr().err


def test_two_decks_share_the_conditions():
    parts = [modelbench.deck("h.spice", "n.spice", 1.2, range(part, 8, 2)) for part in range(2)]
    tables = [[line.split()[1] for line in text.splitlines() if line.startswith("wrdata")] for text in parts]
    assert sorted(tables[0] + tables[1]) == sorted(modelbench.table_name(index) for index in range(8))
    assert ".param code=14 step=0" in parts[1] and "alterparam code=14" not in parts[1]


def test_deck_runs_every_condition_in_order():
    text = modelbench.deck("h.spice", "n.spice", 1.2)
    assert text.count("tran 1p 3.7e-09") == len(modelbench.CONDITIONS)
    tables = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert tables == [modelbench.table_name(index) for index in range(len(modelbench.CONDITIONS))]
    assert tables[-2:] == ["model_c8_+20mv.txt", "model_c8_-20mv.txt"]
    assert "alterparam step=-0.02" in text and "xb rtwo_bench vsup={vdd+step} code={code}" in text

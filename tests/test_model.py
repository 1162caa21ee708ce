"""The behavioural model and the model bench's reading of its runs."""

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
C_SMALL = 198e-15  # the same line at its operating point, before the amplifiers' swing adds its part


def truth(C_fixed=C_FIXED, dC=DC, k_push=K_PUSH):
    return model.Model(V0=V0, C_fixed=C_fixed, dC=dC, k_push=k_push, L_seg=L_SEG)


def runs_of(circuit, check_code=8):
    small = model.Model(V0=V0, C_fixed=C_SMALL, dC=circuit.dC, k_push=0.0, L_seg=L_SEG)
    runs = [model.Run(code, V0, small.frequency(code), "ac") for code in model.FIT_CODES]
    runs.append(model.Run(15, V0, circuit.frequency(15), "fit"))
    runs.append(model.Run(8, V0 + 0.02, circuit.frequency(8, V0 + 0.02), "fit"))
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
    assert ring.count("lseg=195") == 2
    # the amp and loss benches build their own segment and route, so they carry the length too
    amp = (ROOT / "benches/amp.sp").read_text()
    loss = (ROOT / "benches/loss.sp").read_text()
    assert amp.count("rtwo_route len=390") == 2
    assert ".param up=1 fline=14e9 lseg=195 " in loss
    assert model.SEG_LEN_UM == 195.0
    assert "lself={60p*scale}" in line and "kpn lp ln 0.35" in line
    assert model.L_SEG == pytest.approx(60e-12 * 1.95 * 0.65)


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
    relabelled = [model.Run({7: 11, 11: 7}.get(run.code, run.code) if run.use == "ac" else run.code,
                            run.vdd_v, run.freq_hz, run.use) for run in runs]
    figures = model.figures(model.fit(relabelled, V0, L_seg=L_SEG), model.check_run(runs, V0))
    assert figures["mid_error_pct"] > 2


def test_worst_steps_in_both_orders():
    rising = [10.0e9, 10.1e9, 10.3e9]
    assert np.max(model.steps(rising)) == pytest.approx(0.2e9)
    assert np.min(model.steps(rising)) == pytest.approx(0.1e9)
    assert np.min(model.steps(rising[::-1])) == pytest.approx(-0.2e9)


def test_fit_needs_every_bit_code_15_and_a_supply_step():
    runs = runs_of(truth())
    without14 = [run for run in runs if run.code != 14]
    with pytest.raises(model.ModelError, match="ac run .* code 14"):
        model.fit(without14, V0)
    without_fixed = [run for run in runs if not (run.use == "fit" and run.code == 15)]
    with pytest.raises(model.ModelError, match="fit run of code 15"):
        model.fit(without_fixed, V0)
    nominal = [run for run in runs if abs(run.vdd_v - V0) < 1e-3]
    with pytest.raises(model.ModelError, match="k_push"):
        model.fit(nominal, V0)
    unpaired = [run for run in runs if run.use != "check"]
    with pytest.raises(model.ModelError, match="code 8 off"):
        model.fit(unpaired, V0)
    with pytest.raises(model.ModelError, match="check run"):
        model.check_run([run for run in runs if run.use == "fit"], V0)


def test_small_signal_capacitance_stays_out_of_c_fixed():
    fitted = model.fit(runs_of(truth()), V0, L_seg=L_SEG)
    assert fitted.C_fixed == pytest.approx(C_FIXED, rel=1e-9)
    assert abs(fitted.C_fixed - C_SMALL) > 10e-15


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


def write_resonance(path, freq, growth=2e9, points=modelbench.AC_SWEEP):
    """A small-signal table of one pole at freq that grows at growth (1/s), as the AC deck writes it."""
    count, first, last = points
    sweep = np.linspace(first, last, count)
    s = 2j * np.pi * sweep
    pole = growth + 2j * np.pi * freq
    response = 1e-3 / (s - pole) + 1e-3 / (s - np.conj(pole))
    with open(path, "w") as stream:
        stream.write(" frequency wave_re wave_im\n")
        for f, value in zip(sweep, response):
            stream.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def write_bench(folder, circuit=None, resonances=None, **options):
    circuit = circuit if circuit is not None else truth()
    small = model.Model(V0=1.2, C_fixed=C_SMALL, dC=circuit.dC, k_push=0.0, L_seg=model.L_SEG)
    for code in modelbench.AC_CODES:
        freq = small.frequency(code) if resonances is None else resonances[code]
        write_resonance(folder / modelbench.ac_table_name(code), freq)
    line = model.Model(V0=1.2, C_fixed=C_FIXED, dC=circuit.dC, k_push=circuit.k_push, L_seg=model.L_SEG)
    freqs = [line.frequency(code, 1.2 + step) for code, step, _ in modelbench.CONDITIONS]
    write_runs(folder, freqs, **options)
    return line, small


def test_resonance_is_read_from_its_pole(tmp_path):
    for code in modelbench.AC_CODES:
        write_resonance(tmp_path / modelbench.ac_table_name(code), 13e9 + 0.3e9 * (15 - code))
    write_resonance(tmp_path / modelbench.ac_table_name(15), 15.37e9, growth=3e9)
    runs = modelbench.read_resonances(tmp_path, 1.2)
    assert [run.code for run in runs] == list(modelbench.AC_CODES)
    assert runs[0].freq_hz == pytest.approx(15.37e9, rel=1e-5)
    assert runs[1].freq_hz == pytest.approx(13.3e9, rel=1e-5)
    assert all(run.use == "ac" for run in runs)


def test_bench_reads_each_condition_and_fits(tmp_path):
    line, _ = write_bench(tmp_path)
    states = modelbench.read_conditions(tmp_path, 1.2)
    freqs = [line.frequency(code, 1.2 + step) for code, step, _ in modelbench.CONDITIONS]
    assert [state["freq"] for state in states] == pytest.approx(freqs, rel=2e-6)
    runs, fitted, figures = modelbench.figures(states, modelbench.read_resonances(tmp_path, 1.2), 1.2)
    assert fitted.k_push == pytest.approx(K_PUSH, rel=0.01)
    assert fitted.C_fixed == pytest.approx(C_FIXED, rel=1e-5)
    assert fitted.dC == pytest.approx(DC, rel=1e-4)
    assert figures["mid_error_pct"] < 0.01
    assert figures["tap_offset_deg"] < 0.5


def test_bench_measures_tap_offsets_with_their_sign(tmp_path):
    given = (0.0, 0.0, 0.0, 6.0, 0.0, -3.0, 0.0, 0.0)
    write_bench(tmp_path, tap_offsets=given)
    states = modelbench.read_conditions(tmp_path, 1.2)
    _, fitted, figures = modelbench.figures(states, modelbench.read_resonances(tmp_path, 1.2), 1.2)
    assert fitted.offsets_deg == pytest.approx(given, abs=0.3)
    assert fitted.tap_phase(3) == pytest.approx(141.0, abs=0.3)
    assert figures["tap_offset_deg"] == pytest.approx(6.0, abs=0.3)


def test_bench_keeps_resonances_in_their_order(tmp_path):
    _, small = write_bench(tmp_path)
    resonances = {code: small.frequency(code) for code in modelbench.AC_CODES}
    resonances[11], resonances[7] = resonances[7], resonances[11]  # codes 11 and 7 read in each other's place
    write_bench(tmp_path, resonances=resonances)
    states = modelbench.read_conditions(tmp_path, 1.2)
    _, fitted, figures = modelbench.figures(states, modelbench.read_resonances(tmp_path, 1.2), 1.2)
    assert fitted.dC[2] > fitted.dC[3]
    assert figures["min_step_mhz"] < -100


def test_bench_fails_on_an_unsettled_or_missing_run(tmp_path):
    write_runs(tmp_path, [15e9] * len(modelbench.CONDITIONS), drift=(1, 100e6))
    with pytest.raises(WaveformError, match="code 8 at vdd \\+0 mV"):
        modelbench.read_conditions(tmp_path, 1.2)
    write_runs(tmp_path, [15e9] * len(modelbench.CONDITIONS))
    (tmp_path / modelbench.table_name(2)).unlink()
    with pytest.raises(WaveformError, match=r"code 8 at vdd \+20 mV"):
        modelbench.read_conditions(tmp_path, 1.2)


def test_bench_fails_on_a_missing_or_flat_resonance(tmp_path):
    write_bench(tmp_path)
    (tmp_path / modelbench.ac_table_name(13)).unlink()
    with pytest.raises(WaveformError, match="code 13"):
        modelbench.read_resonances(tmp_path, 1.2)
    write_resonance(tmp_path / modelbench.ac_table_name(13), 19e9)  # above the sweep
    with pytest.raises(WaveformError, match="code 13.*edge"):
        modelbench.read_resonances(tmp_path, 1.2)
    (tmp_path / modelbench.ac_table_name(13)).write_text(" frequency wave_re wave_im\n 1e10 nan 0\n")
    with pytest.raises(WaveformError, match="code 13"):
        modelbench.read_resonances(tmp_path, 1.2)


def test_bench_refuses_a_schematic_segment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* rtwo_seg\n.subckt rtwo_seg ap an\n.ends\n")
    with pytest.raises(model.ModelError, match="no extracted rtwo_seg"):
        modelbench.run(tmp_path, tmp_path / "header.spice", netlist, 1.2)
    with pytest.raises(model.ModelError, match="no extracted rtwo_seg"):
        modelbench.run(tmp_path, tmp_path / "header.spice", tmp_path / "absent.spice", 1.2)
    assert not list(tmp_path.glob("model*.sp"))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert modelbench.main([]) == 1
    assert "$SIGNOFF_DIR" in capsys.readouterr().err


def test_deck_runs_every_condition_in_order():
    text = modelbench.deck("h.spice", "n.spice", 1.2)
    assert text.count("tran 1p 3.5e-09") == len(modelbench.CONDITIONS)
    tables = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert tables == [modelbench.table_name(index) for index in range(len(modelbench.CONDITIONS))]
    assert tables == ["model_c15_+0mv.txt", "model_c8_+0mv.txt", "model_c8_+20mv.txt"]
    assert "alterparam step=0.02" in text and "xb rtwo_bench vsup={vdd+step} code={code}" in text
    single = modelbench.deck("h.spice", "n.spice", 1.2, [2])
    assert ".param code=8 step=0.02" in single and "alterparam" not in single


def test_ac_deck_excites_a_forward_wave_at_every_code():
    text = modelbench.ac_deck("h.spice", "n.spice", 1.2)
    assert text.count("ac lin 141 1.1e+10 1.8e+10") == len(modelbench.AC_CODES)
    assert "iac1 0 xb.xtop.xring.a1p dc 0 ac 1u -22.5" in text
    assert "iac8 0 xb.xtop.a0n dc 0 ac 1u -180" in text
    # the readout turns each node back by its lag, so a forward wave adds up
    assert "v(xb.xtop.xring.a2p)*(0.707107) + j(v(xb.xtop.xring.a2p))*(0.707107)" in text
    tables = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert tables == [modelbench.ac_table_name(code) for code in modelbench.AC_CODES]
    assert "kick=0" in text


def test_run_length_is_the_preset_tstop():
    preset = (ROOT / "benches/preset.spice").read_text()
    assert ".csparam tstop={vdd < 1.17 ? 4.6e-9 : 3.5e-9}" in preset
    assert modelbench.run_length(1.14) == 4.6e-9
    assert modelbench.run_length(1.2) == modelbench.run_length(1.26) == 3.5e-9

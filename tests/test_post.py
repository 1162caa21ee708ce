from pathlib import Path

import numpy as np
import pytest

from rtwo import post

from synth import SUPPLY, ring, times, write


def bench_folder(tmp_path, files):
    for name, columns in files.items():
        write(tmp_path / name, columns.pop("time"), columns)
    return tmp_path


def rotating(freq, stop=3e-9, **options):
    time = times(stop=stop)
    return {"time": time, **ring(time, freq, **options)}


def figures(capsys, bench, folder):
    code = post.main(["post", bench, str(folder)])
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    return code, {name: float(value) for name, value in values.items()}


def test_tune_reads_each_code(tmp_path, capsys):
    folder = bench_folder(tmp_path, {
        "tune_c0.txt": rotating(12.7e9),
        "tune_c7.txt": rotating(13.8e9),
        "tune_c8.txt": rotating(13.97e9),
        "tune_c15.txt": rotating(15.3e9),
    })
    code, values = figures(capsys, "tune", folder)
    assert code == 0
    assert values["f0_ghz"] == pytest.approx(12.7, abs=2e-3)
    assert values["f15_ghz"] == pytest.approx(15.3, abs=2e-3)
    assert values["step78_mhz"] == pytest.approx(170, abs=3)
    assert values["good_taps_c0"] == 8 and values["good_taps_c15"] == 8
    assert values["lag3_c8_deg"] == pytest.approx(45, abs=0.3)


def test_tune_prints_the_worst_tap_of_each_rail(tmp_path, capsys):
    folder = bench_folder(tmp_path, {
        "tune_c0.txt": rotating(12.7e9, tap_low=0.15, tap_high=1.05),
        "tune_c7.txt": rotating(13.8e9),
        "tune_c8.txt": rotating(13.97e9, tap_offsets=[0, 0, 10, 0, 0, 0, 0, 0]),
        "tune_c15.txt": rotating(15.3e9, tap_low=0.05, tap_high=1.15),
    })
    code, values = figures(capsys, "tune", folder)
    assert code == 0
    assert values["good_taps_c0"] == 0 and values["good_taps_c15"] == 8
    assert values["tap_low_c0_pct"] == pytest.approx(12.5, abs=0.3)
    assert values["tap_high_c0_pct"] == pytest.approx(87.5, abs=0.3)
    assert values["tap_low_c15_pct"] == pytest.approx(4.2, abs=0.3)
    assert values["tap_high_c15_pct"] == pytest.approx(95.8, abs=0.3)
    assert values["lag1_c8_deg"] == pytest.approx(55, abs=0.3)
    assert values["lag2_c8_deg"] == pytest.approx(35, abs=0.3)


def test_tune_step_keeps_its_sign(tmp_path, capsys):
    folder = bench_folder(tmp_path, {
        "tune_c0.txt": rotating(12.7e9),
        "tune_c7.txt": rotating(13.97e9),
        "tune_c8.txt": rotating(13.8e9),
        "tune_c15.txt": rotating(15.3e9),
    })
    assert figures(capsys, "tune", folder)[1]["step78_mhz"] == pytest.approx(-170, abs=3)


@pytest.mark.parametrize("sense", [-1, 0])
def test_no_figure_without_forward_rotation(tmp_path, capsys, sense):
    folder = bench_folder(tmp_path, {"phase.txt": rotating(14e9, sense=sense)})
    code, values = figures(capsys, "phase", folder)
    assert code == 1
    assert values == {}


def test_missing_table_fails(tmp_path, capsys):
    code, values = figures(capsys, "tune", tmp_path)
    assert code == 1
    assert values == {}


def test_phase_spacing_finds_the_bad_tap(tmp_path, capsys):
    offsets = [0, 0, 0, 0, 0, 2.5, 0, 0]
    folder = bench_folder(tmp_path, {"phase.txt": rotating(15.2e9, tap_offsets=offsets)})
    code, values = figures(capsys, "phase", folder)
    assert code == 0
    assert values["spacing_err_deg"] == pytest.approx(2.5, abs=0.2)
    assert values["lag4_deg"] == pytest.approx(47.5, abs=0.2)
    assert values["lag5_deg"] == pytest.approx(42.5, abs=0.2)


def test_phase_settles_in_half_windows(tmp_path, capsys):
    offsets = [0, 0, 2.0, 0, 0, 0, 0, 0]
    record = rotating(15.2e9, stop=2.5e-9, tap_offsets=offsets, drift=40e6)
    code, values = figures(capsys, "phase", bench_folder(tmp_path, {"phase.txt": record}))
    # 16 MHz exp(-b / 0.5 ns) between half windows falls under 1 MHz from b = 1.39 ns
    assert code == 0
    assert values["settle_ns"] == pytest.approx(1.4, abs=0.051)
    assert values["spacing_err_deg"] == pytest.approx(2.0, abs=0.2)
    assert values["lag1_deg"] == pytest.approx(47.0, abs=0.2)
    assert values["lag2_deg"] == pytest.approx(43.0, abs=0.2)


def test_pushing_ratio_and_proxy(tmp_path, capsys):
    folder = bench_folder(tmp_path, {
        "push_stub_hi.txt": rotating(14.004e9, second=0.05, second_phase=np.radians(10)),
        "push_stub_lo.txt": rotating(13.996e9, second=0.05, second_phase=np.radians(10)),
        "push_amp_hi.txt": rotating(14.010e9, second=0.05, second_phase=np.radians(-40)),
        "push_amp_lo.txt": rotating(13.990e9, second=0.05, second_phase=np.radians(-40)),
    })
    code, values = figures(capsys, "pushing", folder)
    assert code == 0
    assert values["push_mhz_per_v"] == pytest.approx(200, rel=0.02)
    assert values["push_amp_mhz_per_v"] == pytest.approx(500, rel=0.02)
    assert values["push_ratio"] == pytest.approx(0.4, rel=0.03)
    assert values["theta2_stub_deg"] == pytest.approx(10, abs=0.5)
    assert values["theta2_amp_deg"] == pytest.approx(-40, abs=0.5)
    expected = np.sin(np.radians(10)) / np.sin(np.radians(40))
    assert values["proxy_ratio"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("larger", ["hi", "lo"])
def test_pushing_prints_swing_at_both_supplies_and_the_headroom(tmp_path, capsys, larger):
    amplitude = {"hi": 0.40, "lo": 0.40}
    amplitude[larger] = 0.42
    folder = bench_folder(tmp_path, {
        "push_stub_hi.txt": rotating(14.004e9, amplitude=amplitude["hi"]),
        "push_stub_lo.txt": rotating(13.996e9, amplitude=amplitude["lo"]),
    })
    code, values = figures(capsys, "pushing", folder)
    assert code == 0
    assert values["swing_stub_hi_v"] == pytest.approx(2 * amplitude["hi"], abs=2e-3)
    assert values["swing_stub_lo_v"] == pytest.approx(2 * amplitude["lo"], abs=2e-3)
    # 40 mV of supply moves the swing by 40 mV: 1 V/V, up when the higher supply swings more
    assert values["swing_stub_v_per_v"] == pytest.approx(1.0 if larger == "hi" else -1.0, abs=0.05)
    # nodes at 0.6 V +/- amplitude of the lower supply's run, vddr 20 mV under the supply
    assert values["drop_top_v"] == pytest.approx(1.18 - 0.6 - amplitude["lo"], abs=2e-3)
    assert values["drop_bottom_v"] == pytest.approx(0.6 - amplitude["lo"], abs=2e-3)
    assert values["line_cm_v"] == pytest.approx(0.6, abs=2e-3)


def test_pushing_fails_without_vddr(tmp_path, capsys):
    low = rotating(13.996e9)
    del low["vddr"]
    folder = bench_folder(tmp_path, {"push_stub_hi.txt": rotating(14.004e9), "push_stub_lo.txt": low})
    code, values = figures(capsys, "pushing", folder)
    assert code == 1
    assert values == {}


def test_power_from_supply_product(tmp_path, capsys):
    table = rotating(14e9)
    table["psup"] = np.full_like(table["time"], 0.018) + 0.004 * np.sin(2 * np.pi * 14e9 * table["time"])
    folder = bench_folder(tmp_path, {"power.txt": table})
    code, values = figures(capsys, "power", folder)
    assert code == 0
    assert values["p_mw"] == pytest.approx(18.0, rel=0.01)


def startup_table(swings, ready_at=6e-9, rate=3e9):
    time = times(stop=9e-9)
    grow = np.minimum(1e-3 * np.exp(rate * np.clip(time - 0.2e-9, 0, None)), 1.0)
    table = {"time": time, **ring(time, 13e9, swings=swings, grow=grow)}
    table["en"] = SUPPLY * (time > 0.2e-9)
    table["ready"] = SUPPLY * (time > ready_at)
    for segment in range(8):
        for name in ("l{}p", "l{}n", "k{}p", "k{}n", "x{}.m1p", "x{}.m1n", "x{}.m2p", "x{}.m2n",
                     "x{}.m3p", "x{}.m3n", "x{}.bp", "x{}.bn"):
            table[name.format(segment)] = table[f"a{segment}p"] * 0.9
    return table


@pytest.mark.parametrize("weak", [2, 13])
def test_startup_finds_the_weakest_node(tmp_path, capsys, weak):
    swings = np.full(16, 0.5)
    swings[weak] = 0.35
    folder = bench_folder(tmp_path, {"startup.txt": startup_table(swings)})
    code, values = figures(capsys, "startup", folder)
    assert code == 0
    assert values["t_ready_ns"] == pytest.approx(5.8, abs=0.01)
    assert values["growth_np_per_ns"] == pytest.approx(3.0, rel=0.1)
    assert values["trip_fraction"] == pytest.approx(1.0, rel=0.01)
    assert values["good_taps"] == 8
    assert values["swing_spread"] == pytest.approx(0.5 / 0.35, rel=0.01)
    line = 2 * 0.5 * 0.9 if weak >= 8 else 2 * 0.35 * 0.9
    assert values["vpp_min_v"] == pytest.approx(min(0.7, line), rel=0.01)


def test_startup_without_ready_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path, {"startup.txt": startup_table(np.full(16, 0.5), ready_at=1.0)})
    code, values = figures(capsys, "startup", folder)
    assert code == 1
    assert values == {}


def test_startup_with_a_missing_node_fails(tmp_path, capsys):
    table = startup_table(np.full(16, 0.5))
    del table["x3.m2n"]
    folder = bench_folder(tmp_path, {"startup.txt": table})
    assert figures(capsys, "startup", folder)[0] == 1


def test_reverse_reports_the_direction(tmp_path, capsys):
    folder = bench_folder(tmp_path, {"reverse.txt": rotating(12.8e9, sense=-1)})
    code, values = figures(capsys, "reverse", folder)
    assert code == 0
    assert values["forward_db"] < -40


@pytest.mark.parametrize("slow_code", [0, 15])
def test_tune_measures_after_settling_and_prints_the_worst_drift(tmp_path, capsys, slow_code):
    files = {f"tune_c{code}.txt": rotating(freq, stop=4e-9) for code, freq in
             ((0, 12.7e9), (7, 13.8e9), (8, 13.97e9), (15, 15.3e9))}
    files[f"tune_c{slow_code}.txt"] = rotating([12.7e9, 15.3e9][slow_code == 15], stop=4e-9, drift=40e6)
    code, values = figures(capsys, "tune", bench_folder(tmp_path, files))
    # the drifting run keeps 10 MHz exp(-2.2) (1 - exp(-4)) of drift on average over 1.1 to 3.1 ns
    residual = 1.1e-3 * np.array([slow_code == 0, slow_code == 15])
    assert code == 0
    assert values["f0_ghz"] == pytest.approx(12.7 + residual[0], abs=2e-4)
    assert values["f15_ghz"] == pytest.approx(15.3 + residual[1], abs=2e-4)
    assert values["settle_ns"] == pytest.approx(1.1, abs=0.051)
    assert 0.5 < values["drift_mhz"] <= 2.0


def test_tune_without_settling_gives_no_figure(tmp_path, capsys):
    files = {f"tune_c{code}.txt": rotating(14e9) for code in (0, 7, 8, 15)}
    files["tune_c8.txt"] = rotating(14e9, drift=300e6, tau=5e-9)
    code, values = figures(capsys, "tune", bench_folder(tmp_path, files))
    assert code == 1
    assert values == {}


def test_tune15_reads_code_15(tmp_path, capsys):
    folder = bench_folder(tmp_path, {"tune_c15.txt": rotating(15.1e9)})
    code, values = figures(capsys, "tune15", folder)
    assert code == 0
    assert values["f15_ghz"] == pytest.approx(15.1, abs=1e-3)


def test_startup_trip_fraction_while_growing(tmp_path, capsys):
    # At 2.2 ns the swing is exp(3 x 2.0) / 1000 = 0.40 of its final value.
    folder = bench_folder(tmp_path, {"startup.txt": startup_table(np.full(16, 0.5), ready_at=2.2e-9)})
    code, values = figures(capsys, "startup", folder)
    assert code == 0
    assert 0.33 < values["trip_fraction"] < 0.41


def amp_table(path, pole_ghz, growth, gain_ms, buf_hi=22.02, buf_lo=21.98):
    freq = np.linspace(6e9, 18e9, 121)
    s = 2j * np.pi * freq
    wave = 1e6 / (s - (growth * 1e9 + 2j * np.pi * pole_ghz * 1e9))
    columns = {"g_ms": np.full(121, gain_ms), "c_ff": np.full(121, 3.0), "g_up_ms": np.full(121, 1.1),
               "c_up_ff": np.full(121, 40.0), "c_buf_hi_ff": np.full(121, buf_hi),
               "c_buf_lo_ff": np.full(121, buf_lo), "wave_re": wave.real, "wave_im": wave.imag}
    with open(path, "w") as stream:
        stream.write(" frequency " + " ".join(columns) + "\n")
        for index, value in enumerate(freq):
            stream.write(f" {value:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in columns) + "\n")


def amp_folder(tmp_path, backward_gain, backward_growth):
    amp_table(tmp_path / "amp_c0_fwd.txt", 12.6, 4.0, 4.0)
    amp_table(tmp_path / "amp_c0_bwd.txt", 10.0, backward_growth[0], backward_gain[0])
    amp_table(tmp_path / "amp_c15_fwd.txt", 15.2, 8.0, 5.0)
    amp_table(tmp_path / "amp_c15_bwd.txt", 11.0, backward_growth[1], backward_gain[1])
    return tmp_path


@pytest.mark.parametrize("order", [0, 1])
def test_amp_picks_the_worse_code(tmp_path, capsys, order):
    gains = [(1.2, 2.0), (1.6, 1.5)][order]
    growths = [(0.4, 3.2), (2.0, 0.8)][order]
    code, values = figures(capsys, "amp", amp_folder(tmp_path, gains, growths))
    assert code == 0
    assert values["growth_fwd_c0"] == pytest.approx(4.0, rel=0.02)
    assert values["f_c15_ghz"] == pytest.approx(15.2, rel=1e-3)
    assert values["direction_ratio"] == pytest.approx([0.4, 0.4][order], rel=0.01)
    assert values["growth_ratio"] == pytest.approx([0.4, 0.5][order], rel=0.03)
    assert values["dc_buf_ff_per_v"] == pytest.approx(1.0, rel=0.01)


def test_amp_buffer_capacitance_magnitude_and_sign(tmp_path, capsys):
    folder = amp_folder(tmp_path, (1.0, 1.0), (0.1, 0.1))
    amp_table(folder / "amp_c0_fwd.txt", 12.6, 4.0, 4.0, buf_hi=21.9, buf_lo=22.0)
    code, values = figures(capsys, "amp", folder)
    assert values["dc_buf_ff_per_v"] == pytest.approx(2.5, rel=0.01)
    assert values["dc_buf_signed_ff_per_v"] == pytest.approx(-2.5, rel=0.01)


def test_amp_reports_a_decaying_forward_wave(tmp_path, capsys):
    folder = amp_folder(tmp_path, (1.0, 1.0), (0.1, 0.1))
    amp_table(folder / "amp_c15_fwd.txt", 15.2, -1.0, 5.0)
    code, values = figures(capsys, "amp", folder)
    assert code == 0
    assert values["growth_fwd_c15"] == pytest.approx(-1.0, rel=0.02)
    assert values["growth_ratio"] == 99.0


def test_amp_fails_on_a_missing_table(tmp_path, capsys):
    folder = amp_folder(tmp_path, (1.0, 1.0), (0.1, 0.1))
    (folder / "amp_c15_bwd.txt").unlink()
    assert figures(capsys, "amp", folder)[0] == 1


@pytest.mark.parametrize("bench, prefix, figure, expected", [
    ("pushing", "push_stub", "push_mhz_per_v", 200),
    ("split", "split", "push_signed_mhz_per_v", -200),
])
def test_pushing_of_one_pair_keeps_the_split_sign(tmp_path, capsys, bench, prefix, figure, expected):
    # the split's pair falls with supply here, so its signed figure is negative
    high, low = (14.004e9, 13.996e9) if bench == "pushing" else (13.996e9, 14.004e9)
    folder = bench_folder(tmp_path, {f"{prefix}_hi.txt": rotating(high), f"{prefix}_lo.txt": rotating(low)})
    code, values = figures(capsys, bench, folder)
    assert code == 0
    assert values[figure] == pytest.approx(expected, rel=0.02)
    assert "push_ratio" not in values


@pytest.mark.parametrize("slower", ["hi", "lo"])
def test_pushing_reads_both_runs_in_the_same_settled_window(tmp_path, capsys, slower):
    # Both runs share a 40 MHz drift; the slower one decays with 1 ns, the other with 0.7 ns.
    taus = {"hi": 0.7e-9, "lo": 0.7e-9}
    taus[slower] = 1.0e-9
    folder = bench_folder(tmp_path, {
        "push_stub_hi.txt": rotating(14.008e9, stop=7e-9, drift=40e6, tau=taus["hi"]),
        "push_stub_lo.txt": rotating(13.992e9, stop=7e-9, drift=40e6, tau=taus["lo"]),
    })
    code, values = figures(capsys, "pushing", folder)
    assert code == 0
    assert values["push_mhz_per_v"] == pytest.approx(400, rel=0.04)
    assert values["settle_ns"] == pytest.approx(3.7, abs=0.25)
    assert abs(values["drift_mhz"]) <= 0.4


def test_pushing_fails_on_runs_too_short_to_settle(tmp_path, capsys):
    folder = bench_folder(tmp_path, {
        "push_stub_hi.txt": rotating(14.008e9, stop=3e-9, drift=40e6, tau=1e-9),
        "push_stub_lo.txt": rotating(13.992e9, stop=3e-9, drift=40e6, tau=1e-9),
    })
    code, values = figures(capsys, "pushing", folder)
    assert code == 1
    assert values == {}


# CODE CHANGE WHILE RUNNING

def stepped_ring(steps, freqs, dips, stop=36e-9, extra=None):
    """A forward ring that changes frequency at each step time, its swing dipping there by dips[i].

    ready falls while the swing is below half its steady value; extra adds to the phase.
    """
    time = times(stop=stop, step=1.4e-12)
    bounds = [0.0] + [start for start, _ in steps] + [stop + 1e-9]
    freq = np.select([(time >= low) & (time < high) for low, high in zip(bounds[:-1], bounds[1:])], freqs)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(freq[1:] * np.diff(time))])
    if extra is not None:
        phase = phase + extra
    envelope = np.ones_like(time)
    for (start, _), dip in zip(steps, dips):
        envelope -= dip * np.exp(-((time - start - 0.5e-9) / 0.3e-9) ** 2)
    columns = {"vdd": np.full_like(time, SUPPLY)}
    for position in range(16):
        segment, conductor = position % 8, "p" if position < 8 else "n"
        columns[f"a{segment}{conductor}"] = 0.6 + 0.4 * envelope * np.cos(phase - np.pi * position / 8)
    for tap in range(8):
        columns[f"tap{tap}"] = 0.6 + 0.6 * np.tanh(8 * np.cos(phase - np.pi * tap / 4)) / np.tanh(8)
    columns["ready"] = np.where(envelope > 0.5, SUPPLY, 0.0)
    return time, columns


@pytest.mark.parametrize("dips", [(0.1, 0.2, 0.7, 0.3), (0.7, 0.3, 0.1, 0.2)])
def test_code_steps_find_each_dip_and_frequency(tmp_path, dips):
    freqs = [15.2e9, 12.6e9, 15.2e9, 13.8e9, 13.95e9]
    time, columns = stepped_ring(post.CODE_STEPS, freqs, dips)
    write(tmp_path / "codechange.txt", time, columns)
    figures = post.codechange(tmp_path)
    for (_, code), freq, dip in zip(post.CODE_STEPS, freqs[1:], dips):
        assert figures[f"to{code}_f_end_ghz"] == pytest.approx(freq / 1e9, rel=1e-5)
        assert abs(figures[f"to{code}_drift_end_mhz"]) < 0.5
        assert figures[f"to{code}_swing_min_v"] == pytest.approx(0.8 * (1 - dip), abs=0.03)
        assert figures[f"to{code}_forward_db"] > 40
    worst = post.CODE_STEPS[int(np.argmax(dips))][1]
    # the envelope 1 - 0.7 exp(-(t / 0.3 ns)^2) lies below one half for 2 x 0.3 sqrt(ln 1.4) ns
    assert figures[f"to{worst}_ready_low_ns"] == pytest.approx(0.6 * np.sqrt(np.log(1.4)), abs=0.02)
    assert min(figures[f"to{code}_ready_low_ns"] for _, code in post.CODE_STEPS) == 0.0


@pytest.mark.parametrize("rate", [10e6, -10e6])
def test_code_steps_report_a_drift_with_its_sign(tmp_path, rate):
    # after the step to code 7 the frequency still moves by rate per ns
    freqs = [15.2e9, 12.6e9, 15.2e9, 13.8e9, 13.95e9]
    time, _ = stepped_ring(post.CODE_STEPS, freqs, (0, 0, 0, 0))
    start, end = post.CODE_STEPS[2][0], post.CODE_STEPS[3][0]
    span = np.clip(time, start, end) - start
    extra = 2 * np.pi * 0.5 * rate / 1e-9 * span ** 2
    shifted = stepped_ring(post.CODE_STEPS, freqs, (0, 0, 0, 0), extra=extra)[1]
    write(tmp_path / "codechange.txt", time, shifted)
    figures = post.codechange(tmp_path)
    assert figures["to7_drift_end_mhz"] == pytest.approx(rate / 1e6, rel=0.05)
    assert abs(figures["to0_drift_end_mhz"]) < 0.5


def test_code_steps_match_the_deck():
    deck = (Path(__file__).parent.parent / "records/codechange.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("vb3 "))
    for start, _ in post.CODE_STEPS:
        assert f" {start * 1e9:g}n " in line


def test_code_steps_without_ready_fail(tmp_path):
    time, columns = stepped_ring(post.CODE_STEPS, [15e9] * 5, (0, 0, 0, 0))
    del columns["ready"]
    write(tmp_path / "codechange.txt", time, columns)
    with pytest.raises(post.WaveformError, match="ready"):
        post.codechange(tmp_path)

"""Figures of the ring benches, from the tables that their decks write.

    python3 -m rtwo.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value'. A ring that does not
rotate forward gives no figure and exits 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wave import WaveformError, load

PRESET_END = 0.3e-9
WINDOW = 1e-9
DRIFT_HZ = 2e6
PHASE_WINDOW = 0.5e-9  # phase errors are static, so half windows at the same drift rate
PHASE_DRIFT_HZ = 1e6
PUSH_DRIFT_HZ = 0.4e6
MIN_FORWARD_DB = 20.0
PUSH_STEP_V = 0.04
BUFFER_STEP_V = 0.04
BUFFER_HZ = 14e9
NO_RATIO = 99.0
AMP_NODES = [f"a{k}p" for k in range(measure.SEGMENTS)] + [f"a{k}n" for k in range(measure.SEGMENTS)]
TAPS = [f"tap{k}" for k in range(8)]
RING_NODES = 14 * measure.SEGMENTS  # two conductors at four line nodes and three stub ends


class NotRotating(WaveformError):
    pass


def ring_state(waves, start, stop):
    """Frequency, direction and taps of the ring between two times."""
    part = waves.window(start, stop)
    differential = part["a0p"] - part["a0n"]
    freq = measure.frequency(part.time, differential)
    nodes = np.array([measure.harmonics(part.time, part[name], freq, 1)[0] for name in AMP_NODES])
    ratio = measure.forward_ratio_db(nodes)
    if ratio < MIN_FORWARD_DB:
        kind = "backward" if ratio < 0 else "standing or mixed"
        raise NotRotating(f"{waves.source}: {kind} wave, forward over backward {ratio:.1f} dB")
    taps = np.array([measure.harmonics(part.time, part[name], freq, 1)[0] for name in TAPS])
    lags = measure.tap_lags(taps)
    supply = float(np.mean(part["vdd"]))
    nodes_low = min(float(np.min(part[name])) for name in AMP_NODES)
    nodes_high = max(float(np.max(part[name])) for name in AMP_NODES)
    lows = [np.min(part[name]) for name in TAPS]
    highs = [np.max(part[name]) for name in TAPS]
    swings = np.array([np.ptp(part[name]) for name in AMP_NODES])
    return {
        "part": part,
        "freq": freq,
        "forward_db": ratio,
        "lags": lags,
        "good_taps": measure.good_taps(lows, highs, lags, supply),
        "spacing_err": measure.spacing_error(taps),
        "swing_min": float(np.min(swings)),
        "swing_max": float(np.max(swings)),
        "swing_mean": float(np.mean(swings)),
        "node_low": nodes_low,
        "node_high": nodes_high,
        "line_cm": float(np.mean([np.mean(part[name]) for name in AMP_NODES])),
        "tap_low": float(np.max(lows)),
        "tap_high": float(np.min(highs)),
        "supply": supply,
    }


def settled(waves, window=WINDOW, drift=DRIFT_HZ):
    """The ring over two consecutive windows whose frequencies agree within drift."""
    differential = waves["a0p"] - waves["a0n"]
    begin, first, second = measure.settle(waves.time, differential, window, drift, start=PRESET_END)
    state = ring_state(waves, begin, begin + 2 * window)
    state["drift"] = second - first
    state["settle"] = begin
    return state


def worst_settling(states):
    """Largest drift and latest settling time of several runs, in MHz and ns."""
    return {
        "drift_mhz": max(abs(state["drift"]) for state in states) / 1e6,
        "settle_ns": max(state["settle"] for state in states) * 1e9,
    }


# BENCHES

def tune(folder):
    states = {code: settled(load(folder / f"tune_c{code}.txt")) for code in (0, 7, 8, 15)}
    freq = {code: state["freq"] for code, state in states.items()}
    figures = {
        "f0_ghz": freq[0] / 1e9,
        "f7_ghz": freq[7] / 1e9,
        "f8_ghz": freq[8] / 1e9,
        "f15_ghz": freq[15] / 1e9,
        "step78_mhz": (freq[8] - freq[7]) / 1e6,
        **worst_settling(states.values()),
    }
    # taps at both ends of the range, the worst of each rail over the eight, as a share of vdd
    for code in (0, 15):
        state = states[code]
        figures[f"good_taps_c{code}"] = state["good_taps"]
        figures[f"tap_low_c{code}_pct"] = 100 * state["tap_low"] / state["supply"]
        figures[f"tap_high_c{code}_pct"] = 100 * state["tap_high"] / state["supply"]
    for index, lag in enumerate(states[8]["lags"]):
        figures[f"lag{index}_c8_deg"] = float(lag)
    return figures


def tune15(folder):
    state = settled(load(folder / "tune_c15.txt"))
    return {"f15_ghz": state["freq"] / 1e9, **worst_settling([state])}


def paired(high, low):
    """The runs at vdd +/- 20 mV in the same two windows, once both have settled to PUSH_DRIFT_HZ.

    A 40 mV step moves the frequency by only about 16 MHz, so each run read at its own settling
    time would carry its own share of the slow drift into the difference.
    """
    records = [(waves.time, waves["a0p"] - waves["a0n"]) for waves in (high, low)]
    begin, windows = measure.settle_together(records, WINDOW, PUSH_DRIFT_HZ, start=PRESET_END)
    states = [ring_state(waves, begin, begin + 2 * WINDOW) for waves in (high, low)]
    for state, (first, second) in zip(states, windows):
        state["drift"], state["settle"] = second - first, begin
    return states


def pushing(folder):
    """Pushing with the banks on their stubs, and against amplifier-placed banks where those ran."""
    figures, push, proxy, states = {}, {}, {}, []
    places = ("stub", "amp") if (folder / "push_amp_hi.txt").exists() else ("stub",)
    for place in places:
        runs = paired(load(folder / f"push_{place}_hi.txt"), load(folder / f"push_{place}_lo.txt"))
        states.extend(runs)
        angles = [measure.theta2(state["part"].time, state["part"]["a0p"], state["freq"]) for state in runs]
        push[place] = abs(runs[0]["freq"] - runs[1]["freq"]) / PUSH_STEP_V / 1e6
        proxy[place] = np.mean([abs(np.sin(np.radians(angle))) for angle in angles])
        figures[f"theta2_{place}_deg"] = float(np.mean(angles))
        figures[f"swing_{place}_hi_v"] = runs[0]["swing_mean"]
        figures[f"swing_{place}_lo_v"] = runs[1]["swing_mean"]
        figures[f"swing_{place}_v_per_v"] = (runs[0]["swing_mean"] - runs[1]["swing_mean"]) / PUSH_STEP_V
    figures["push_mhz_per_v"] = push["stub"]
    figures.update(headroom(load(folder / "push_stub_lo.txt"), states[1]))
    if "amp" in push:
        figures["push_amp_mhz_per_v"] = push["amp"]
        figures["push_ratio"] = push["stub"] / push["amp"]
        figures["proxy_ratio"] = proxy["stub"] / proxy["amp"]
    figures.update(worst_settling(states))
    return figures


def headroom(waves, state):
    """Drops of the ring's highest and lowest node from vddr and vss, and the line's common mode.

    Read in the settled window of the run at the lower supply, where the headroom is least.
    """
    if "vddr" not in waves.columns:
        raise WaveformError(f"{waves.source}: no vddr column")
    part = waves.window(state["settle"], state["settle"] + 2 * WINDOW)
    return {
        "drop_top_v": float(np.mean(part["vddr"])) - state["node_high"],
        "drop_bottom_v": state["node_low"],
        "line_cm_v": state["line_cm"],
    }


def split(folder):
    """Signed pushing of one variant of the split, from its runs at vdd +/- 20 mV."""
    high, low = paired(load(folder / "split_hi.txt"), load(folder / "split_lo.txt"))
    return {"push_signed_mhz_per_v": (high["freq"] - low["freq"]) / PUSH_STEP_V / 1e6,
            **worst_settling([high, low])}


def phase(folder):
    state = settled(load(folder / "phase.txt"), PHASE_WINDOW, PHASE_DRIFT_HZ)
    figures = {"spacing_err_deg": state["spacing_err"], "f_ghz": state["freq"] / 1e9, **worst_settling([state])}
    for index, lag in enumerate(state["lags"]):
        figures[f"lag{index}_deg"] = float(lag)
    return figures


def power(folder):
    state = settled(load(folder / "power.txt"))
    part = state["part"]
    watts = np.sum(0.5 * (part["psup"][1:] + part["psup"][:-1]) * np.diff(part.time)) / np.ptp(part.time)
    return {"p_mw": watts * 1e3, **worst_settling([state])}


def startup(folder):
    waves = load(folder / "startup.txt")
    supply = float(np.max(waves["vdd"]))
    enable = measure.crossings(waves.time, waves["en"], supply / 2)
    if enable.size == 0:
        raise WaveformError(f"{waves.source}: en never rises")
    ready = measure.crossings(waves.time, waves["ready"], supply / 2)
    ready = ready[ready > enable[0]]
    if ready.size == 0:
        raise WaveformError(f"{waves.source}: ready never rises after en")
    after = waves.window(ready[0], ready[0] + 1e-9)
    nodes = [name for name in waves.columns if name not in TAPS + ["vdd", "vddr", "en", "ready"]]
    if len(nodes) != RING_NODES:
        raise WaveformError(f"{waves.source}: {len(nodes)} ring nodes, expected {RING_NODES}")
    state = ring_state(waves, ready[0], ready[0] + 1e-9)
    released = waves.window(enable[0], waves.time[-1])
    growth = measure.growth_rate(released.time, released["a0p"] - released["a0n"])
    at_trip = np.ptp(waves.window(ready[0] - 0.2e-9, ready[0])["a0p"])
    steady = np.ptp(waves.window(waves.time[-1] - 0.5e-9, waves.time[-1])["a0p"])
    return {
        "t_ready_ns": (ready[0] - enable[0]) * 1e9,
        "growth_np_per_ns": growth / 1e9,
        "trip_fraction": float(at_trip / steady),
        "vpp_min_v": float(min(np.ptp(after[name]) for name in nodes)),
        "good_taps": state["good_taps"],
        "forward_db": state["forward_db"],
        "swing_spread": state["swing_max"] / state["swing_min"],
    }


def reverse(folder):
    """Direction at the end of a run preset backward; this figure is the direction itself."""
    waves = load(folder / "reverse.txt")
    part = waves.window(waves.time[-1] - 1e-9, waves.time[-1])
    freq = measure.frequency(part.time, part["a0p"] - part["a0n"])
    nodes = np.array([measure.harmonics(part.time, part[name], freq, 1)[0] for name in AMP_NODES])
    return {"forward_db": measure.forward_ratio_db(nodes), "f_ghz": freq / 1e9}


CODE_STEPS = [(4e-9, 0), (12e-9, 15), (20e-9, 7), (28e-9, 8)]  # time, new code; code 15 before
EDGE = 50e-12
ENVELOPE = 0.1e-9


def code_steps(waves, steps=CODE_STEPS):
    """What each code step of a running ring does until the next one.

    The least swing at segment 0 in 0.1 ns windows, the time ready spends low, and the frequency,
    its drift and the direction over the last two 1 ns windows before the next step.
    """
    supply = float(np.mean(waves["vdd"]))
    figures = {}
    ends = [time for time, _ in steps[1:]] + [waves.time[-1]]
    for (start, code), end in zip(steps, ends):
        part = waves.window(start, end)
        _, spans = measure.envelope(part.time, part["a0p"], ENVELOPE)
        low = part["ready"] < supply / 2
        differential = part["a0p"] - part["a0n"]
        first = measure._window_frequency(part.time, differential, end - 2 * WINDOW, end - WINDOW)
        last = measure._window_frequency(part.time, differential, end - WINDOW, end)
        state = ring_state(waves, end - 2 * WINDOW, end)
        figures[f"to{code}_swing_min_v"] = float(np.min(spans))
        figures[f"to{code}_ready_low_ns"] = float(np.sum(np.diff(part.time)[low[:-1]])) * 1e9
        figures[f"to{code}_f_end_ghz"] = last / 1e9
        figures[f"to{code}_drift_end_mhz"] = (last - first) / 1e6
        figures[f"to{code}_forward_db"] = state["forward_db"]
    return figures


def codechange(folder):
    return code_steps(load(folder / "codechange.txt"))


def amp_table(folder, code, sense):
    table = load(folder / f"amp_c{code}_{sense}.txt", scale="frequency")
    wave = table["wave_re"] + 1j * table["wave_im"]
    return table, measure.pole(table.time, wave)


def amp(folder):
    """Direction and growth of the ring's waves at codes 0 and 15, and the segment's own figures."""
    figures, ratios, growth_ratios = {}, [], []
    for code in (0, 15):
        forward, forward_pole = amp_table(folder, code, "fwd")
        backward, backward_pole = amp_table(folder, code, "bwd")
        grows, backward_grows = forward_pole.real / 1e9, backward_pole.real / 1e9
        pole_hz = forward_pole.imag / (2 * np.pi)
        gain = {name: float(np.interp(pole_hz, table.time, table["g_ms"]))
                for name, table in (("fwd", forward), ("bwd", backward))}
        # A forward wave that decays or has no gain leaves no meaningful ratio, so the ratios
        # take a value that fails their rows while the growth itself is still printed.
        ratios.append(gain["bwd"] / gain["fwd"] if gain["fwd"] > 0 else NO_RATIO)
        growth_ratios.append(backward_grows / grows if grows > 0 else NO_RATIO)
        figures[f"f_c{code}_ghz"] = pole_hz / 1e9
        figures[f"growth_fwd_c{code}"] = grows
        figures[f"growth_bwd_c{code}"] = backward_grows
        figures[f"g_fwd_c{code}_ms"] = gain["fwd"]
        figures[f"g_bwd_c{code}_ms"] = gain["bwd"]
        if code == 0:
            figures["g_pair_ms"] = gain["fwd"]
            figures["c_amp_ff"] = float(np.interp(pole_hz, forward.time, forward["c_ff"]))
            figures["g_up_ms"] = float(np.interp(pole_hz, forward.time, forward["g_up_ms"]))
            figures["c_up_ff"] = float(np.interp(pole_hz, forward.time, forward["c_up_ff"]))
            high = float(np.interp(BUFFER_HZ, forward.time, forward["c_buf_hi_ff"]))
            low = float(np.interp(BUFFER_HZ, forward.time, forward["c_buf_lo_ff"]))
            figures["c_buf_ff"] = 0.5 * (high + low)
            figures["dc_buf_signed_ff_per_v"] = (high - low) / BUFFER_STEP_V
            figures["dc_buf_ff_per_v"] = abs(high - low) / BUFFER_STEP_V
    figures["direction_ratio"] = max(ratios)
    figures["growth_ratio"] = max(growth_ratios)
    return figures


BENCHES = {"tune": tune, "tune15": tune15, "pushing": pushing, "phase": phase, "power": power, "startup": startup, "reverse": reverse, "amp": amp, "split": split,
           "codechange": codechange}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m rtwo.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

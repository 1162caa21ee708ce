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

SETTLE = 1e-9
MEASURE = 2e-9
MIN_FORWARD_DB = 20.0
PUSH_STEP_V = 0.04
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
    }


def settled(waves):
    return ring_state(waves, SETTLE, SETTLE + MEASURE)


# BENCHES

def tune(folder):
    freq = {code: settled(load(folder / f"tune_c{code}.txt"))["freq"] for code in (0, 7, 8, 15)}
    return {
        "f0_ghz": freq[0] / 1e9,
        "f7_ghz": freq[7] / 1e9,
        "f8_ghz": freq[8] / 1e9,
        "f15_ghz": freq[15] / 1e9,
        "step78_mhz": (freq[8] - freq[7]) / 1e6,
    }


def pushing(folder):
    figures, push, proxy = {}, {}, {}
    for place in ("stub", "amp"):
        runs = {}
        for side in ("hi", "lo"):
            state = settled(load(folder / f"push_{place}_{side}.txt"))
            part = state["part"]
            angle = measure.theta2(part.time, part["a0p"], state["freq"])
            runs[side] = (state["freq"], angle)
        push[place] = abs(runs["hi"][0] - runs["lo"][0]) / PUSH_STEP_V / 1e6
        proxy[place] = np.mean([abs(np.sin(np.radians(runs[side][1]))) for side in runs])
        figures[f"theta2_{place}_deg"] = float(np.mean([runs[side][1] for side in runs]))
    figures["push_mhz_per_v"] = push["stub"]
    figures["push_amp_mhz_per_v"] = push["amp"]
    figures["push_ratio"] = push["stub"] / push["amp"]
    figures["proxy_ratio"] = proxy["stub"] / proxy["amp"]
    return figures


def phase(folder):
    state = settled(load(folder / "phase.txt"))
    figures = {"spacing_err_deg": state["spacing_err"], "f_ghz": state["freq"] / 1e9}
    for index, lag in enumerate(state["lags"]):
        figures[f"lag{index}_deg"] = float(lag)
    return figures


def power(folder):
    part = settled(load(folder / "power.txt"))["part"]
    watts = np.sum(0.5 * (part["psup"][1:] + part["psup"][:-1]) * np.diff(part.time)) / np.ptp(part.time)
    return {"p_mw": watts * 1e3}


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
    nodes = [name for name in waves.columns if name not in TAPS + ["vdd", "en", "ready"]]
    if len(nodes) != RING_NODES:
        raise WaveformError(f"{waves.source}: {len(nodes)} ring nodes, expected {RING_NODES}")
    state = ring_state(waves, ready[0], ready[0] + 1e-9)
    return {
        "t_ready_ns": (ready[0] - enable[0]) * 1e9,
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


BENCHES = {"tune": tune, "pushing": pushing, "phase": phase, "power": power, "startup": startup, "reverse": reverse}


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

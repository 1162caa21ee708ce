"""Synthetic ring waveforms with known frequency, direction, harmonics and tap phases."""

import numpy as np

SUPPLY = 1.2
HEADER_DROP = 0.02


def times(stop=3e-9, step=0.7e-12, seed=3):
    """Uneven time points, as a variable-step simulator gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1))
    return np.concatenate([[0.0], np.cumsum(steps)])[: int(stop / step)]


def ring(time, freq, sense=1, amplitude=0.5, swings=None, tap_offsets=None, second=0.0, second_phase=0.0,
         tap_low=0.0, tap_high=SUPPLY, drift=0.0, tau=0.5e-9, grow=None):
    """Columns of a ring rotating forward (sense 1), backward (-1) or standing (0).

    Its frequency is freq + drift exp(-time / tau), and grow, where given, scales every node's
    swing over time.
    """
    omega = 2 * np.pi * (freq * time + drift * tau * (1 - np.exp(-time / tau)))
    columns = {"vdd": np.full_like(time, SUPPLY), "vddr": np.full_like(time, SUPPLY - HEADER_DROP)}
    for position in range(16):
        segment, conductor = position % 8, "p" if position < 8 else "n"
        lag = np.pi * position / 8
        scale = amplitude if swings is None else swings[position]
        if sense == 0:
            wave = np.cos(omega) * np.cos(lag)
        else:
            wave = np.cos(omega - sense * lag)
        harmonic = second * np.cos(2 * (omega - sense * lag) + second_phase)
        envelope = 1.0 if grow is None else grow
        columns[f"a{segment}{conductor}"] = 0.6 + envelope * (scale * wave + harmonic)
    offsets = np.zeros(8) if tap_offsets is None else np.radians(tap_offsets)
    for tap in range(8):
        phase = omega - sense * np.pi * tap / 4 - offsets[tap]
        square = np.tanh(8 * np.cos(phase))
        columns[f"tap{tap}"] = tap_low + (tap_high - tap_low) * (0.5 + 0.5 * square / np.tanh(8))
    return columns


def write(path, time, columns):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(f"v(xb.xtop.xring.{name})" for name in names) + "\n")
        for index, value in enumerate(time):
            stream.write(f" {value:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in names) + "\n")

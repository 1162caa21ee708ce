"""Figures of a rotating wave: frequency, harmonics, direction and tap phases."""

import numpy as np

from .wave import WaveformError

SEGMENTS = 8
NODES = 2 * SEGMENTS  # P of every segment, then N: one wavelength around the Moebius ring


def wrap(degrees):
    """An angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def crossings(time, values, level, edge="rise"):
    """Interpolated times at which values cross level on the given edge."""
    above = values > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, min_cycles=4):
    """Mean frequency from the rising crossings of values through their mid level."""
    level = 0.5 * (np.max(values) + np.min(values))
    edges = crossings(time, values, level)
    if edges.size < min_cycles + 1:
        raise WaveformError(f"only {edges.size} rising crossings, no oscillation to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settle(time, values, window=1e-9, tolerance=2e6, step=0.1e-9, start=0.0):
    """First time from which two consecutive windows agree in frequency within tolerance.

    Returns that time and the two windows' frequencies. A record that never settles raises.
    """
    begin, [(first, second)] = settle_together([(time, values)], window, tolerance, step, start)
    return begin, first, second


def settle_together(records, window=1e-9, tolerance=2e6, step=0.1e-9, start=0.0):
    """First time from which every record has two consecutive windows that agree within tolerance.

    records holds (time, values) pairs. Returns that time and each record's two window
    frequencies there. Runs compared in one window share their slow drift, which then drops out
    of their difference.
    """
    stop = min(time[-1] for time, _ in records)
    span = stop - start - 2 * window
    if span < -1e-15:
        raise WaveformError(f"record too short for two {window * 1e9:g} ns windows after {start * 1e9:g} ns")
    for index in range(int(np.floor(max(span, 0.0) / step + 1e-6)) + 1):
        begin = start + index * step
        windows = [(_window_frequency(time, values, begin, begin + window),
                    _window_frequency(time, values, begin + window, begin + 2 * window))
                   for time, values in records]
        worst = max(abs(second - first) for first, second in windows)
        if worst <= tolerance:
            return begin, windows
    raise WaveformError(f"frequency still drifts by {worst / 1e6:.2f} MHz in the last two windows")


def _window_frequency(time, values, begin, end):
    keep = (time >= begin) & (time <= end)
    if np.count_nonzero(keep) < 16:
        raise WaveformError(f"too few points between {begin:.3g} s and {end:.3g} s")
    return frequency(time[keep], values[keep])


def harmonics(time, values, freq, count=2):
    """Complex amplitudes of harmonics 1..count, as A exp(j phi) for A cos(n w t + phi).

    The fit uses the whole cycles at the end of the record, resampled on a uniform grid.
    """
    cycles = np.floor((time[-1] - time[0]) * freq)
    if cycles < 2:
        raise WaveformError("fewer than two cycles to fit harmonics")
    start = time[-1] - cycles / freq
    grid = np.linspace(start, time[-1], int(cycles * 64), endpoint=False)
    sampled = np.interp(grid, time, values)
    omega = 2 * np.pi * freq * (grid - start)
    basis = [np.ones_like(grid)]
    for order in range(1, count + 1):
        basis += [np.cos(order * omega), np.sin(order * omega)]
    weights = np.linalg.lstsq(np.stack(basis, axis=1), sampled, rcond=None)[0]
    phase_origin = 2 * np.pi * freq * start
    result = []
    for order in range(1, count + 1):
        cosine, sine = weights[2 * order - 1], weights[2 * order]
        amplitude = (cosine - 1j * sine) * np.exp(-1j * order * phase_origin)
        result.append(amplitude)
    return np.array(result)


def theta2(time, values, freq):
    """Phase of the second harmonic against twice the fundamental's, in degrees."""
    first, second = harmonics(time, values, freq)
    if abs(first) == 0 or abs(second) == 0:
        raise WaveformError("no fundamental or second harmonic to compare")
    return float(wrap(np.degrees(np.angle(second) - 2 * np.angle(first))))


def envelope(time, values, width=0.1e-9):
    """Peak-to-peak of values in consecutive windows of the given width, at their centres."""
    edges = np.arange(time[0], time[-1] - width / 2, width)
    centres, spans = [], []
    for start in edges:
        keep = (time >= start) & (time < start + width)
        if np.count_nonzero(keep) >= 4:
            centres.append(start + width / 2)
            spans.append(np.ptp(values[keep]))
    if len(spans) < 4:
        raise WaveformError("record too short for an envelope")
    return np.array(centres), np.array(spans)


def growth_rate(time, values, low=0.03, high=0.3, width=0.1e-9):
    """Growth of an oscillation in nepers per second, between low and high of its final envelope.

    Both levels are taken where the envelope first rises through them after its last dip below low.
    """
    centres, spans = envelope(time, values, width)
    final = np.median(spans[-5:])
    below = np.flatnonzero(spans < low * final)
    if below.size == 0:
        raise WaveformError("the envelope never lies below the lower level")
    after = np.arange(below[-1] + 1, spans.size)
    above_low = after[spans[after] >= low * final]
    above_high = after[spans[after] >= high * final]
    if above_low.size == 0 or above_high.size == 0:
        raise WaveformError("the envelope does not grow through both levels")
    first, second = centres[above_low[0]], centres[above_high[0]]
    if second <= first:
        raise WaveformError("the envelope jumps past both levels within one window")
    return float(np.log(spans[above_high[0]] / spans[above_low[0]]) / (second - first))


def pole(freq, response, span=6):
    """Complex pole (1/s) of the resonance that dominates a small-signal response.

    Near its peak the response is fitted as A / (s - p) + B with s = j 2 pi f, over span points on
    each side. A real part above zero is a mode that grows, in nepers per second.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.size < 2 * span + 1:
        raise WaveformError(f"need {2 * span + 1} points of response, got {freq.size}")
    if not np.all(np.isfinite(response)) or np.any(np.diff(freq) <= 0):
        raise WaveformError("response is not finite or its frequencies do not increase")
    peak = int(np.argmax(np.abs(response)))
    if peak < span or peak > freq.size - 1 - span:
        raise WaveformError(f"response peaks at {freq[peak] / 1e9:.3g} GHz, at the edge of the sweep")
    near = slice(peak - span, peak + span + 1)
    scale = 2 * np.pi * freq[peak]
    s = 2j * np.pi * freq[near] / scale
    value = response[near] / np.abs(response[peak])
    basis = np.stack([np.ones_like(s), s, value], axis=1)
    solution = np.linalg.lstsq(basis, value * s, rcond=None)[0]
    return complex(solution[2]) * scale


def direction(phasors):
    """Forward and backward wave amplitudes from the fundamental at the NODES ring positions.

    A forward wave lags by 360/NODES degrees from each position to the next.
    """
    phasors = np.asarray(phasors)
    if phasors.shape != (NODES,):
        raise WaveformError(f"need {NODES} node phasors, got {phasors.shape}")
    steps = np.exp(2j * np.pi * np.arange(NODES) / NODES)
    forward = abs(np.sum(phasors * steps)) / NODES
    backward = abs(np.sum(phasors / steps)) / NODES
    return forward, backward


def forward_ratio_db(phasors):
    forward, backward = direction(phasors)
    return float(20 * np.log10(max(forward, 1e-30) / max(backward, 1e-30)))


def tap_lags(phasors):
    """Lag of every tap behind the one before it, in degrees, tap 0 behind tap 7 last."""
    angles = np.degrees(np.angle(np.asarray(phasors)))
    return wrap(angles - np.roll(angles, -1))


def spacing_error(phasors, nominal=45.0):
    """Worst distance of a tap-to-tap lag from its nominal value, in degrees."""
    return float(np.max(np.abs(tap_lags(phasors) - nominal)))


def good_taps(lows, highs, lags, supply, nominal=45.0, tolerance=22.5):
    """Taps that swing within 10 % of both rails and lag the tap before them by nominal +/- tolerance."""
    lows, highs, lags = (np.asarray(values, dtype=float) for values in (lows, highs, lags))
    toggles = (lows <= 0.1 * supply) & (highs >= 0.9 * supply)
    spaced = np.abs(np.roll(lags, 1) - nominal) <= tolerance
    return int(np.count_nonzero(toggles & spaced))

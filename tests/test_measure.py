import numpy as np
import pytest

from rtwo import measure
from rtwo.wave import WaveformError

from synth import ring, times


def test_frequency_of_an_uneven_sine():
    time = times()
    freq = measure.frequency(time, np.sin(2 * np.pi * 14.1e9 * time))
    assert freq == pytest.approx(14.1e9, rel=1e-4)


def test_frequency_needs_an_oscillation():
    time = times()
    with pytest.raises(WaveformError):
        measure.frequency(time, 0.6 + 1e-3 * time / time[-1])


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 101)
    triangle = 1 - np.abs(2 * time - 1)
    assert measure.crossings(time, triangle, 0.5, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, triangle, 0.5, "fall") == pytest.approx([0.75])


@pytest.mark.parametrize("phase2", [1.1, -1.1])
def test_theta2_of_known_harmonics(phase2):
    time = times()
    omega = 2 * np.pi * 14e9 * time
    wave = np.cos(omega + 0.3) + 0.2 * np.cos(2 * omega + phase2)
    first, second = measure.harmonics(time, wave, 14e9)
    assert abs(first) == pytest.approx(1.0, rel=1e-3)
    assert abs(second) == pytest.approx(0.2, rel=5e-3)
    assert measure.theta2(time, wave, 14e9) == pytest.approx(np.degrees(phase2 - 0.6), abs=0.1)


def phasors(columns, time, freq):
    names = [f"a{k}p" for k in range(8)] + [f"a{k}n" for k in range(8)]
    return np.array([measure.harmonics(time, columns[name], freq, 1)[0] for name in names])


def test_direction_forward_backward_and_standing():
    time = times()
    forward = measure.forward_ratio_db(phasors(ring(time, 14e9, 1), time, 14e9))
    backward = measure.forward_ratio_db(phasors(ring(time, 14e9, -1), time, 14e9))
    standing = measure.forward_ratio_db(phasors(ring(time, 14e9, 0), time, 14e9))
    assert forward > 40
    assert backward < -40
    assert abs(standing) < 1


def test_tap_lags_and_worst_spacing_in_both_orders():
    ideal = np.exp(-1j * np.radians(45 * np.arange(8)))
    assert measure.tap_lags(ideal) == pytest.approx(np.full(8, 45.0))
    assert measure.spacing_error(ideal) == pytest.approx(0.0, abs=1e-9)

    early = ideal.copy()
    early[2] *= np.exp(1j * np.radians(3.0))
    late = ideal.copy()
    late[6] *= np.exp(-1j * np.radians(5.0))
    both = early.copy()
    both[6] = late[6]
    assert measure.spacing_error(early) == pytest.approx(3.0)
    assert measure.spacing_error(late) == pytest.approx(5.0)
    assert measure.spacing_error(both) == pytest.approx(5.0)
    swapped = ideal.copy()
    swapped[2], swapped[5] = early[5], late[2]
    assert measure.spacing_error(swapped) > 40


def test_reversed_taps_lag_negative():
    reversed_taps = np.exp(1j * np.radians(45 * np.arange(8)))
    assert measure.tap_lags(reversed_taps) == pytest.approx(np.full(8, -45.0))


def test_good_taps_count_swing_and_spacing():
    lags = np.full(8, 45.0)
    lows, highs = np.zeros(8), np.full(8, 1.2)
    assert measure.good_taps(lows, highs, lags, 1.2) == 8

    weak = highs.copy()
    weak[3] = 0.9
    assert measure.good_taps(lows, weak, lags, 1.2) == 7

    skewed = lags.copy()
    skewed[4] = 70.0  # tap 5 lags tap 4 by too much
    assert measure.good_taps(lows, highs, skewed, 1.2) == 7
    skewed[0] = 20.0  # tap 1 lags tap 0 by too little
    assert measure.good_taps(lows, highs, skewed, 1.2) == 6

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


def chirp(time, drift, tau):
    return np.cos(2 * np.pi * (14e9 * time + drift * tau * (1 - np.exp(-time / tau))))


def test_settle_waits_for_two_agreeing_windows():
    # Windows one ns apart differ by drift tau (1 - exp(-1/tau))^2 exp(-t/tau) / 1 ns, which
    # falls below 2 MHz at 1.117 ns for 50 MHz and 0.5 ns.
    time = times(stop=4e-9)
    begin, first, second = measure.settle(time, chirp(time, 50e6, 0.5e-9))
    assert begin == pytest.approx(1.2e-9, abs=1e-12)
    assert first - second == pytest.approx(18.69e6 * np.exp(-2.4), rel=0.1)


def test_settle_sees_a_falling_and_a_rising_chirp_alike():
    time = times(stop=4e-9)
    down = measure.settle(time, chirp(time, 50e6, 0.5e-9))[0]
    up = measure.settle(time, chirp(time, -50e6, 0.5e-9))[0]
    assert down == pytest.approx(up, abs=1e-12)


def test_settle_at_once_on_a_steady_sine():
    time = times(stop=3e-9)
    begin, first, second = measure.settle(time, chirp(time, 0.0, 0.5e-9), start=0.3e-9)
    assert begin == pytest.approx(0.3e-9)
    assert first == pytest.approx(14e9, rel=1e-4)


def test_settle_fails_on_a_ring_that_keeps_drifting():
    time = times(stop=4e-9)
    with pytest.raises(WaveformError, match="drifts"):
        measure.settle(time, chirp(time, 200e6, 3e-9))


def test_settle_fails_on_a_short_record():
    time = times(stop=1.5e-9)
    with pytest.raises(WaveformError, match="too short"):
        measure.settle(time, chirp(time, 0.0, 0.5e-9))


@pytest.mark.parametrize("sigma", [3.0e9, -1.5e9])
def test_pole_of_a_single_resonance(sigma):
    freq = np.linspace(10e9, 18e9, 81)
    pole = sigma + 2j * np.pi * 13.2e9
    s = 2j * np.pi * freq
    response = (2e6 + 1e5j) / (s - pole) + 1e-5 * (1 + 0.5j) + 1e-15 * s
    found = measure.pole(freq, response)
    assert found.real == pytest.approx(sigma, rel=0.02)
    assert found.imag / (2 * np.pi) == pytest.approx(13.2e9, rel=1e-3)


def test_pole_picks_the_higher_of_two_peaks():
    freq = np.linspace(10e9, 18e9, 161)
    s = 2j * np.pi * freq
    weak, strong = -1e9 + 2j * np.pi * 11e9, 2e9 + 2j * np.pi * 15e9
    response = 1e6 / (s - weak) + 3e6 / (s - strong)
    assert measure.pole(freq, response).imag / (2 * np.pi) == pytest.approx(15e9, rel=2e-3)
    response = 1e6 / (s - weak) + 0.1e6 / (s - strong)
    assert measure.pole(freq, response).imag / (2 * np.pi) == pytest.approx(11e9, rel=2e-3)


def test_pole_fails_at_the_edge_of_the_sweep():
    freq = np.linspace(10e9, 18e9, 81)
    s = 2j * np.pi * freq
    with pytest.raises(WaveformError, match="edge"):
        measure.pole(freq, 1e6 / (s - (1e9 + 2j * np.pi * 17.9e9)))


def test_pole_fails_on_a_garbled_response():
    freq = np.linspace(10e9, 18e9, 81)
    response = np.full(81, np.nan, dtype=complex)
    with pytest.raises(WaveformError):
        measure.pole(freq, response)
    with pytest.raises(WaveformError):
        measure.pole(freq[:5], response[:5])


@pytest.mark.parametrize("rate", [2e9, 5e9])
def test_growth_rate_of_a_known_exponential(rate):
    time = times(stop=8e-9)
    amplitude = np.minimum(1e-4 * np.exp(rate * time), 0.4)
    wave = amplitude * np.sin(2 * np.pi * 13e9 * time)
    assert measure.growth_rate(time, wave) == pytest.approx(rate, rel=0.1)


def test_growth_rate_fails_without_growth():
    time = times(stop=4e-9)
    with pytest.raises(WaveformError):
        measure.growth_rate(time, 0.4 * np.sin(2 * np.pi * 13e9 * time))


@pytest.mark.parametrize("order", [1, -1])
def test_settle_together_waits_for_the_slower_record(order):
    time = times(stop=6e-9)
    fast = (time, chirp(time, 50e6, 0.5e-9))
    slow = (time, chirp(time, 50e6, 1.0e-9))
    begin, windows = measure.settle_together([fast, slow][::order])
    alone = measure.settle(time, chirp(time, 50e6, 1.0e-9))[0]
    assert begin == pytest.approx(alone, abs=1e-12)
    assert begin > measure.settle(time, chirp(time, 50e6, 0.5e-9))[0]
    assert len(windows) == 2


def test_settle_together_at_a_tight_tolerance_waits_longer():
    time = times(stop=8e-9)
    records = [(time, chirp(time, 50e6, 0.5e-9))] * 2
    loose = measure.settle_together(records)[0]
    tight, windows = measure.settle_together(records, tolerance=0.4e6)
    assert tight > loose + 0.5e-9
    assert max(abs(second - first) for first, second in windows) <= 0.4e6


def test_settle_together_fails_when_one_record_keeps_drifting():
    time = times(stop=4e-9)
    with pytest.raises(WaveformError, match="drifts"):
        measure.settle_together([(time, chirp(time, 0.0, 0.5e-9)), (time, chirp(time, 200e6, 3e-9))])


def test_settle_together_fails_on_a_short_record():
    long, short = times(stop=4e-9), times(stop=1.5e-9)
    with pytest.raises(WaveformError, match="too short"):
        measure.settle_together([(long, chirp(long, 0.0, 0.5e-9)), (short, chirp(short, 0.0, 0.5e-9))])

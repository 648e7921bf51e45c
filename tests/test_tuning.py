import numpy as np
import pytest

from impelo.tuning import (TuningError, drift_ppm, fit_band, frequencies, overlap_share, range_ends,
                           rising_crossings, settled_frequency, smallest_overlap)

VCTRL = np.linspace(0.45, 1.3, 5)


def linear_band(code, low, high):
    return fit_band(code, VCTRL, low + (high - low) * (VCTRL - 0.45) / 0.85)


# crossings and frequency

def test_square_wave_frequency():
    time = np.arange(0, 100e-9, 1e-12)
    wave = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 750e6 * time + 0.3))
    found = frequencies(time, wave, [(5e-9, 50e-9), (50e-9, 99e-9)], 0.9)
    assert found == pytest.approx([750e6, 750e6], rel=1e-3)


def test_sine_crossings_are_rising_only():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    edges = rising_crossings(time, wave, 0.0)
    # sin rises through zero at whole periods; falling edges at half periods must not appear
    assert np.allclose(edges, np.arange(1, 10) * 1e-9, atol=1e-13)


def test_frequency_step_between_windows():
    time = np.arange(0, 80e-9, 2e-12)
    rate = np.where(time < 40e-9, 500e6, 1000e6)
    phase = 2 * np.pi * np.cumsum(rate) * 2e-12
    wave = np.sin(phase)
    low, high = frequencies(time, wave, [(10e-9, 40e-9), (50e-9, 80e-9)], 0.0)
    assert low == pytest.approx(500e6, rel=2e-3)
    assert high == pytest.approx(1000e6, rel=2e-3)


def test_fitted_frequency_averages_edge_errors():
    # Every edge moved by its own error of up to 2 ps, the first and last by the
    # most, as a time step's placement moves them
    period = 1.25e-9
    edges = np.arange(81) * period
    errors = 2e-12 * np.cos(np.arange(81) * 2.1)
    errors[0], errors[-1] = -2e-12, 2e-12
    time = np.sort(np.concatenate([edges + errors - 1e-12, edges + errors + 1e-12]))
    wave = np.tile([0.0, 1.8], edges.size)
    window = [(-0.5 * period, 80.5 * period)]
    ends = frequencies(time, wave, window, 0.9)[0]
    fitted = frequencies(time, wave, window, 0.9, fitted=True)[0]
    assert abs(fitted * period - 1) < 0.25 * abs(ends * period - 1)
    assert fitted == pytest.approx(1 / period, rel=1e-5)


def test_stopped_ring_raises():
    time = np.linspace(0, 50e-9, 5001)
    with pytest.raises(TuningError, match="rising edges"):
        frequencies(time, np.full_like(time, 1.8), [(10e-9, 50e-9)], 0.9)



# drift after a wake

def test_drift_of_a_linear_chirp():
    # 40 ppm a microsecond over the 2.5 us between the windows is 100 ppm
    wake = 20e-9
    time = np.arange(0, 3.1e-6 + wake, 4e-12)
    since = np.clip(time - wake, 0, None)
    rate = 40e-6 / 1e-6
    phase = 1e9 * (since + 0.5 * rate * since ** 2)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase + 0.1)
    ppm, first, second = drift_ppm(time, wave, 0.9, wake, 0.5e-6, 3e-6, 0.1e-6)
    assert ppm == pytest.approx(100, abs=2)
    assert first == pytest.approx(1e9 * (1 + 20e-6), rel=2e-6)


def test_slowing_ring_drifts_negative():
    wake = 20e-9
    time = np.arange(0, 3.1e-6 + wake, 4e-12)
    since = np.clip(time - wake, 0, None)
    phase = 0.8e9 * (since - 0.5 * 80e-6 / 1e-6 * since ** 2)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase + 0.1)
    ppm, _, _ = drift_ppm(time, wave, 0.9, wake, 0.5e-6, 3e-6, 0.1e-6)
    assert ppm == pytest.approx(-200, abs=3)


def test_drift_needs_the_late_window_in_the_record():
    time = np.arange(0, 2e-6, 10e-12)
    wave = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    with pytest.raises(TuningError, match="record ends"):
        drift_ppm(time, wave, 0.9, 20e-9, 0.5e-6, 3e-6, 0.1e-6)


def test_drift_of_a_ring_that_stops_raises():
    time = np.arange(0, 3.2e-6, 10e-12)
    wave = np.where(time < 1e-6, 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1e9 * time)), 0.0)
    with pytest.raises(TuningError):
        drift_ppm(time, wave, 0.9, 20e-9, 0.5e-6, 3e-6, 0.1e-6)


@pytest.mark.parametrize("time, wave", [([], []), ([[0.0, 1.0]], [[0.0, 1.8]]),
                                        ([0.0, np.nan, 4e-6], [0.0, 1.8, 0.0])])
def test_drift_of_a_garbled_record_raises(time, wave):
    with pytest.raises(TuningError):
        drift_ppm(time, wave, 0.9, 20e-9, 0.5e-6, 3e-6, 0.1e-6)


@pytest.mark.parametrize("early, late, window", [(0.5e-6, 0.5e-6, 0.1e-6), (0.02e-6, 3e-6, 0.1e-6),
                                                 (0.5e-6, 3e-6, 0)])
def test_drift_windows_must_make_sense(early, late, window):
    time = np.arange(0, 3.2e-6, 10e-12)
    wave = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    with pytest.raises(TuningError, match="windows"):
        drift_ppm(time, wave, 0.9, 20e-9, early, late, window)


def test_settled_frequency_reads_the_last_cycles():
    # 500 MHz for 20 ns, then 800 MHz; only the last eight cycles count
    time = np.arange(0, 40e-9, 1e-12)
    rate = np.where(time < 20e-9, 500e6, 800e6)
    wave = np.sin(2 * np.pi * np.cumsum(rate) * 1e-12)
    assert settled_frequency(time, wave, 0.0, 4, 8) == pytest.approx(800e6, rel=1e-3)


def test_settled_frequency_needs_enough_cycles():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    assert settled_frequency(time, wave, 0.0, 2, 6) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(TuningError, match="rising edges"):
        settled_frequency(time, wave, 0.0, 4, 6)


def test_settled_frequency_of_a_stopped_ring_raises():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(TuningError, match="rising edges"):
        settled_frequency(time, np.full_like(time, 1.8), 0.9, 0, 4)


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([]), np.array([])),
])
def test_garbled_wave_raises(time, wave):
    with pytest.raises(TuningError):
        frequencies(time, wave, [(0.0, 2.0)], 0.5)


# one band

def test_linear_band_gain_and_ends():
    band = linear_band(3, 700e6, 955e6)
    assert band.low == pytest.approx(700e6)
    assert band.high == pytest.approx(955e6)
    assert band.gain == pytest.approx(300e6, rel=1e-9)
    assert np.allclose(band.local_gain, 300e6)


def test_curved_band_local_gain():
    frequency = 600e6 + 400e6 * (VCTRL - 0.45) ** 2
    band = fit_band(0, VCTRL, frequency)
    assert band.local_gain[0] < band.local_gain[-1]
    assert band.local_gain[-1] == pytest.approx(400e6 * (1.3 - 0.45 + 1.0875 - 0.45), rel=1e-9)


def test_points_in_either_order():
    frequency = 500e6 + 250e6 * (VCTRL - 0.45)
    forward = fit_band(1, VCTRL, frequency)
    backward = fit_band(1, VCTRL[::-1], frequency[::-1])
    assert (backward.low, backward.high, backward.gain) == pytest.approx(
        (forward.low, forward.high, forward.gain))


@pytest.mark.parametrize("vctrl, frequency, message", [
    (VCTRL, np.array([600, 650, 640, 700, 750]) * 1e6, "does not rise"),
    (VCTRL, np.array([750, 700, 650, 600, 550]) * 1e6, "does not rise"),
    (np.array([]), np.array([]), "two points"),
    (VCTRL[:1], np.array([600e6]), "two points"),
    (VCTRL, np.array([600, 650, np.nan, 700, 750]) * 1e6, "not finite"),
    (VCTRL, np.array([600, 650, 700]) * 1e6, "shape"),
    (np.array([0.45, 0.45, 1.3]), np.array([600, 610, 700]) * 1e6, "repeat"),
])
def test_bad_curve_raises(vctrl, frequency, message):
    with pytest.raises(TuningError, match=message):
        fit_band(0, vctrl, frequency)


# neighbours

def test_overlap_known_share():
    fast = linear_band(0, 900e6, 1300e6)  # span 400
    slow = linear_band(1, 700e6, 1000e6)  # span 300, overlap 100
    assert overlap_share(fast, slow) == pytest.approx(0.25)
    assert overlap_share(slow, fast) == pytest.approx(0.25)


def test_gap_is_negative():
    fast = linear_band(0, 1000e6, 1200e6)
    slow = linear_band(1, 800e6, 950e6)
    assert overlap_share(fast, slow) == pytest.approx(-50 / 200)


def test_smallest_overlap_in_both_orders():
    bands = [linear_band(0, 1000e6, 1400e6),   # overlap with 1: 200 of 400 -> 0.5
             linear_band(1, 800e6, 1200e6),    # overlap with 2: 40 of 400 -> 0.1
             linear_band(2, 600e6, 840e6),     # overlap with 3: 90 of 240 -> 0.375
             linear_band(3, 500e6, 690e6)]
    assert smallest_overlap(bands) == pytest.approx((0.1, 1, 2))
    assert smallest_overlap(bands[::-1]) == pytest.approx((0.1, 1, 2))
    assert range_ends(bands[::-1]) == (500e6, 1400e6)


def test_worst_pair_moved_to_the_other_end():
    bands = [linear_band(0, 1000e6, 1400e6),
             linear_band(1, 800e6, 1200e6),
             linear_band(2, 600e6, 1000e6),
             linear_band(3, 580e6, 620e6)]  # overlap 20 of 400 -> 0.05
    assert smallest_overlap(bands) == pytest.approx((0.05, 2, 3))
    assert smallest_overlap(bands[::-1]) == pytest.approx((0.05, 2, 3))


def test_band_order_must_fall_with_code():
    bands = [linear_band(0, 700e6, 1000e6), linear_band(1, 900e6, 1300e6)]
    with pytest.raises(TuningError, match="not slower"):
        smallest_overlap(bands)


def test_single_or_repeated_bands_raise():
    with pytest.raises(TuningError, match="two bands"):
        smallest_overlap([linear_band(0, 700e6, 1000e6)])
    with pytest.raises(TuningError, match="repeats"):
        range_ends([linear_band(0, 700e6, 1000e6), linear_band(0, 600e6, 900e6)])

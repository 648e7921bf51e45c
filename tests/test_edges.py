import numpy as np
import pytest

from impelo.edges import (MeasurementError, crossings, lock, phase_errors, release_timing, static_phase_error,
                          step_response)

PERIOD = 20e-9


def square(edges, high_first=False, stop=200e-9, step=10e-12, rise=100e-12):
    """A 0 to 1.8 V clock with linear edges whose midpoints are at the given times."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for k, centre in enumerate(edges):
        rising = (k % 2 == 0) != high_first
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        value = value + (ramp if rising else -ramp)
    if high_first:
        value = value + 1
    return time, 1.8 * value


# Crossings

def test_crossings_find_rising_and_falling_edges():
    time, value = square([13.37e-9, 27.11e-9, 51.05e-9, 66.6e-9])
    assert crossings(time, value, 0.9) == pytest.approx([13.37e-9, 51.05e-9], abs=1e-15)
    assert crossings(time, value, 0.9, rising=False) == pytest.approx([27.11e-9, 66.6e-9],
                                                                      abs=1e-15)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 1.2, 0.0])
    assert crossings(time, value, 0.6) == pytest.approx([1.25])
    assert crossings(time, value, 0.6, rising=False) == pytest.approx([2.5])


def test_crossings_threshold_moves_the_edge():
    time, value = square([10e-9])
    # A 100 ps ramp from 0 to 1.8 V crosses 0.45 V 25 ps before its midpoint.
    assert crossings(time, value, 0.45) == pytest.approx([9.975e-9], abs=1e-15)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ("garbled", [0.0, 1.0]),
])
def test_crossings_reject_bad_input(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


# Phase error

def test_phase_error_sign_is_positive_when_div_lags():
    reference = np.arange(10) * PERIOD
    divided = reference[1:9] + np.array([300, -200, 50, 0, 1000, -1000, 7, -7]) * 1e-12
    result = phase_errors(reference, divided)
    assert result.error == pytest.approx(np.array([300, -200, 50, 0, 1000, -1000, 7, -7]) * 1e-12,
                                         abs=1e-18)
    assert result.time == pytest.approx(reference[1:9])


def test_phase_error_takes_the_nearest_reference_edge():
    reference = np.arange(10) * PERIOD
    divided = np.array([2 * PERIOD + 9e-9, 5 * PERIOD - 9e-9])
    result = phase_errors(reference, divided)
    assert list(result.reference_index) == [2, 5]
    assert result.error == pytest.approx([9e-9, -9e-9], abs=1e-18)


def test_phase_error_from_waveforms_through_crossings():
    time, ref = square([20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 70e-9])
    _, div = square([21e-9, 31e-9, 39.5e-9, 49.5e-9, 60.25e-9, 70.25e-9])
    result = phase_errors(crossings(time, ref, 0.9), crossings(time, div, 0.9))
    assert result.error == pytest.approx([1e-9, -0.5e-9, 0.25e-9], abs=1e-15)


@pytest.mark.parametrize("reference, divided", [
    ([0.0], [0.0]),
    ([0.0, 20e-9, 40e-9], []),
    ([0.0, 40e-9, 20e-9], [20e-9]),
    ([0.0, 20e-9, 40e-9], [200e-9]),
    ([0.0, 20e-9, 40e-9], [[20e-9]]),
])
def test_phase_error_rejects_bad_input(reference, divided):
    with pytest.raises(MeasurementError):
        phase_errors(reference, divided)


# Release timing

RELEASE_REFERENCE = 5.05e-9 + np.arange(7) * PERIOD


@pytest.mark.parametrize("error, shift", [(712e-12, -288e-12), (-47e-12, -1047e-12), (1.6e-9, 0.6e-9)])
def test_release_timing_gives_the_shift_to_the_target(error, shift):
    # Divided edges before the release are the reset state's, and are skipped.
    divided = [RELEASE_REFERENCE[2] + 0.4e-9, RELEASE_REFERENCE[6] + error, RELEASE_REFERENCE[6] + PERIOD + error]
    found = release_timing(RELEASE_REFERENCE, divided, RELEASE_REFERENCE[5] + 1e-9, 1e-9)
    assert found.edge == pytest.approx(RELEASE_REFERENCE[6] + error, abs=1e-18)
    assert found.error == pytest.approx(error, abs=1e-16)
    assert found.shift == pytest.approx(shift, abs=1e-16)
    # The reference moved by the shift gives the target.
    moved = release_timing(RELEASE_REFERENCE + found.shift, divided, RELEASE_REFERENCE[5] + 1e-9, 1e-9)
    assert moved.error == pytest.approx(1e-9, abs=1e-16)


def test_release_timing_from_waveforms_through_crossings():
    time, ref = square([25.05e-9, 35.05e-9, 45.05e-9, 55.05e-9, 65.05e-9, 75.05e-9])
    _, div = square([45.762e-9, 55.762e-9])
    found = release_timing(crossings(time, ref, 0.9), crossings(time, div, 0.9), 30e-9, 1e-9)
    assert found.error == pytest.approx(712e-12, abs=1e-15)
    assert found.shift == pytest.approx(-288e-12, abs=1e-15)


@pytest.mark.parametrize("reference, divided, release", [
    (RELEASE_REFERENCE, [RELEASE_REFERENCE[2] + 1e-9], RELEASE_REFERENCE[5]),
    (RELEASE_REFERENCE, [], RELEASE_REFERENCE[5]),
    (RELEASE_REFERENCE, [RELEASE_REFERENCE[6] + 2e-9, RELEASE_REFERENCE[6] + 1e-9], RELEASE_REFERENCE[5]),
    (RELEASE_REFERENCE, [RELEASE_REFERENCE[6] + np.nan], RELEASE_REFERENCE[5]),
    (RELEASE_REFERENCE, [RELEASE_REFERENCE[6] + 1e-9], np.nan),
    (RELEASE_REFERENCE[:5], [RELEASE_REFERENCE[6] + 1e-9], RELEASE_REFERENCE[5]),
    (RELEASE_REFERENCE[::-1], [RELEASE_REFERENCE[6] + 1e-9], RELEASE_REFERENCE[5]),
    ("garbled", [RELEASE_REFERENCE[6] + 1e-9], RELEASE_REFERENCE[5]),
])
def test_release_timing_rejects_bad_input(reference, divided, release):
    with pytest.raises(MeasurementError):
        release_timing(reference, divided, release, 1e-9)


# Lock

def test_lock_finds_the_first_clean_run():
    errors = np.full(60, 500e-12)
    errors[5:15] = 50e-12  # ten clean edges, too short
    errors[15] = -150e-12
    errors[16:] = np.linspace(-99e-12, 99e-12, 44)
    times = np.arange(60) * PERIOD
    found = lock(times, errors)
    assert found.index == 16
    assert found.time == pytest.approx(16 * PERIOD)
    assert found.flag_time == pytest.approx(35 * PERIOD)
    assert found.holds


def test_lock_that_is_lost_later_does_not_hold():
    errors = np.zeros(50)
    errors[40] = 101e-12
    found = lock(np.arange(50) * PERIOD, errors)
    assert found.index == 0 and not found.holds


def test_lock_needs_exactly_twenty_edges():
    errors = np.full(40, 1e-9)
    errors[10:29] = 0
    assert lock(np.arange(40) * PERIOD, errors) is None
    errors[29] = -100e-12
    assert lock(np.arange(40) * PERIOD, errors).index == 10


def test_lock_rejects_mismatched_input():
    with pytest.raises(MeasurementError):
        lock(np.arange(10) * PERIOD, np.zeros(9))
    with pytest.raises(MeasurementError):
        lock([], [])


# Static phase error

def test_static_phase_error_is_the_mean_of_the_last_periods():
    errors = np.concatenate([np.full(10, 2e-9), np.full(20, -12e-12), [-8e-12, -10e-12]])
    assert static_phase_error(errors, 4) == pytest.approx(-10.5e-12)
    assert static_phase_error(errors, 2) == pytest.approx(-9e-12)


def test_static_phase_error_refuses_an_unlocked_tail():
    with pytest.raises(MeasurementError):
        static_phase_error(np.concatenate([np.zeros(20), [150e-12]]), 10)
    with pytest.raises(MeasurementError):
        static_phase_error(np.zeros(5), 10)
    with pytest.raises(MeasurementError):
        static_phase_error([], 1)


# Step response

def test_step_response_of_a_rising_step():
    times = np.arange(12) * PERIOD
    values = np.array([0.0, 0.0, 0.5, 1.3, 0.9, 1.06, 0.97, 1.02, 1.0, 1.0, 1.0, 1.0])
    result = step_response(times, values, step_time=PERIOD, final=1.0)
    assert result.overshoot == pytest.approx(0.3)
    # The last sample outside 0.95 to 1.05 is 1.06 at index 5.
    assert result.settling_index == 6
    assert result.settling_time == pytest.approx(5 * PERIOD)


def test_step_response_of_a_falling_phase_step():
    times = np.arange(10) * PERIOD
    values = np.array([1e-9, 0.6e-9, 0.1e-9, -0.2e-9, -0.04e-9, 0.01e-9, 0, 0, 0, 0])
    result = step_response(times, values, step_time=0.0, initial=1e-9, final=0.0)
    assert result.overshoot == pytest.approx(0.2)
    assert result.settling_time == pytest.approx(4 * PERIOD)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_overshoot_picks_the_larger_excursion_in_either_order(first, second):
    times = np.arange(20) * PERIOD
    values = np.ones(20)
    values[0] = 0
    values[3] = 1 + first
    values[7] = 1 + second
    result = step_response(times, values, step_time=PERIOD / 2, final=1.0)
    assert result.overshoot == pytest.approx(0.3)
    assert result.settling_index == 8


def test_step_response_takes_its_own_final_value():
    times = np.arange(40) * PERIOD
    values = np.where(times < 5 * PERIOD, 750e6, 800e6)
    values[0] = 700e6  # start-up, before the step
    values[6] = 810e6
    result = step_response(times, values, step_time=5 * PERIOD)
    assert result.initial == pytest.approx(750e6)
    assert result.final == pytest.approx(800e6)
    assert result.overshoot == pytest.approx(0.2)
    assert result.settling_time == pytest.approx(2 * PERIOD)


def test_step_response_rejects_bad_input():
    times = np.arange(20) * PERIOD
    with pytest.raises(MeasurementError, match="settle"):
        step_response(times, np.where(np.arange(20) % 2, 1.0, 0.0), 0.0, initial=0.0, final=0.5)
    with pytest.raises(MeasurementError, match="zero"):
        step_response(times, np.ones(20), PERIOD)
    with pytest.raises(MeasurementError):
        step_response(times, np.ones(19), PERIOD)
    with pytest.raises(MeasurementError):
        step_response(times, np.ones(20), 100 * PERIOD)
    with pytest.raises(MeasurementError):
        step_response(times, [np.nan] * 20, PERIOD)

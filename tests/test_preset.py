import numpy as np
import pytest

from impelo.edges import MeasurementError
from impelo.preset import error_at, mean_between, preset_level, settling_time, worst

TIME = np.linspace(0, 2e-6, 2001)
LEVEL = 0.88
TAU = 0.1e-6
# An exponential from 0 V, 10 mV off at tau ln(88)
WAVE = LEVEL * (1 - np.exp(-TIME / TAU))


def test_preset_level_is_the_mean_of_the_window():
    vmid = np.where(TIME >= 1.5e-6, LEVEL + 1e-3 * np.sin(2 * np.pi * TIME / 0.1e-6), 0.0)
    level, spread = preset_level(TIME, vmid, 1.5e-6)
    assert level == pytest.approx(LEVEL, abs=1e-4)
    assert spread == pytest.approx(2e-3, rel=0.01)


def test_mean_between_averages_a_whole_sine_to_its_offset():
    wave = 25e-6 + 1e-6 * np.sin(2 * np.pi * TIME / 20e-9)
    assert mean_between(TIME, wave, 1.2e-6, 1.22e-6) == pytest.approx(25e-6, rel=1e-3)


def test_mean_between_takes_the_ramp_between_samples():
    # 0.5 and 0.75 us fall between samples, where a mean of the samples alone would miss
    assert mean_between(TIME, TIME, 0.5005e-6, 0.7505e-6) == pytest.approx(0.6255e-6, rel=1e-9)


def test_error_at_reads_the_exponential():
    assert error_at(TIME, WAVE, LEVEL, 0.2e-6) == pytest.approx(LEVEL * np.exp(-2), rel=1e-3)


def test_error_at_takes_the_size_either_side():
    assert error_at(TIME, LEVEL + 5e-3 + 0 * TIME, LEVEL, 1e-6) == pytest.approx(5e-3)
    assert error_at(TIME, LEVEL - 5e-3 + 0 * TIME, LEVEL, 1e-6) == pytest.approx(5e-3)


def test_settling_time_of_the_exponential():
    found = settling_time(TIME, WAVE, LEVEL, 10e-3, 1.2e-6)
    assert found == pytest.approx(TAU * np.log(LEVEL / 10e-3), abs=2e-9)


def test_settling_time_ignores_what_follows_until():
    kicked = WAVE.copy()
    kicked[TIME > 1.3e-6] -= 0.1
    assert settling_time(TIME, kicked, LEVEL, 10e-3, 1.2e-6) == pytest.approx(TAU * np.log(88), abs=2e-9)


def test_settling_time_of_a_wave_still_off_at_until_is_until():
    assert settling_time(TIME, WAVE, LEVEL, 10e-3, 0.3e-6) == 0.3e-6


def test_worst_picks_the_largest_in_either_order():
    assert worst({"vctrl": 1.0, "c1": 3.0}) == ("c1", 3.0)
    assert worst({"c1": 3.0, "vctrl": 1.0}) == ("c1", 3.0)


@pytest.mark.parametrize("bad", [
    lambda: preset_level(TIME, WAVE[:-1], 1.5e-6),
    lambda: preset_level(TIME, WAVE, 3e-6),
    lambda: error_at(TIME, np.where(TIME > 1e-6, np.nan, WAVE), LEVEL, 1.5e-6),
    lambda: mean_between(TIME, WAVE, 1.5e-6, 2.5e-6),
    lambda: mean_between(TIME, WAVE, 1.5e-6, 1.5e-6),
    lambda: mean_between(TIME, WAVE[:-1], 0.5e-6, 1e-6),
    lambda: error_at(TIME, WAVE, LEVEL, 2.5e-6),
    lambda: error_at(TIME[::-1], WAVE, LEVEL, 1e-6),
    lambda: settling_time(TIME, WAVE, LEVEL, 10e-3, 3e-6),
    lambda: settling_time(TIME, ["a"] * TIME.size, LEVEL, 10e-3, 1e-6),
    lambda: worst({}),
    lambda: worst({"vctrl": float("nan")}),
])
def test_garbled_input_fails(bad):
    with pytest.raises(MeasurementError):
        bad()

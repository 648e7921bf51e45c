import numpy as np
import pytest

from impelo import model
from impelo.edges import MeasurementError
from impelo.parameters import NotSettledError, drift, held_droop, ramp_curve, settling_time

FILTER = model.Filter(r=10e3, c1=40e-12, c2=1.6e-12)
NODES = ("vctrl", "c1", "vref")


# Tuning curve from a ramp

def ring(time, vctrl, lag, curve):
    """A square wave whose frequency follows the control lag seconds late."""
    frequency = curve(np.interp(time - lag, time, vctrl))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    return np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)


def test_ramp_curve_recovers_the_curve_and_its_lag():
    def curve(v):
        return 500e6 + 300e6 * v + 40e6 * v**2

    time = np.arange(0, 200e-9, 2e-12)
    vctrl = np.interp(time, [0, 10e-9, 100e-9, 190e-9, 200e-9], [0.25, 0.25, 1.5, 0.25, 0.25])
    wave = ring(time, vctrl, 1.5e-9, curve)
    grid = np.round(np.arange(0.45, 1.3001, 0.05), 3)
    found = ramp_curve(time, wave, vctrl, 0.9, (10e-9, 100e-9), (100e-9, 190e-9), grid)
    assert found.lag == pytest.approx(1.5e-9, abs=0.1e-9)
    assert found.hertz == pytest.approx(curve(grid), rel=2e-3)


def test_ramp_curve_refuses_a_ramp_short_of_the_grid():
    time = np.arange(0, 200e-9, 2e-12)
    vctrl = np.interp(time, [0, 10e-9, 100e-9, 190e-9, 200e-9], [0.6, 0.6, 1.5, 0.6, 0.6])
    wave = ring(time, vctrl, 1e-9, lambda v: 500e6 + 300e6 * v)
    with pytest.raises(MeasurementError):
        ramp_curve(time, wave, vctrl, 0.9, (10e-9, 100e-9), (100e-9, 190e-9), np.arange(0.45, 1.31, 0.05))


def test_settling_time_counts_from_the_start_to_the_last_exit():
    time = np.linspace(0, 1e-6, 1001)
    value = np.exp(-time / 100e-9)
    assert settling_time(time, value, 0.0, 0.0, np.exp(-3)) == pytest.approx(300e-9, abs=1.5e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, np.sin(time * 1e8), 0.0, 0.0, 0.5)


def test_only_a_value_still_off_at_the_end_is_not_settled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(NotSettledError):
        settling_time(time, np.sin(time * 1e8), 0.0, 0.0, 0.5)
    with pytest.raises(MeasurementError) as error:
        settling_time(time, np.zeros_like(time), 2e-6, 0.0, 0.5)
    assert not isinstance(error.value, NotSettledError)


# Droop

def test_a_pure_leak_ramps():
    assert drift(-2e-9, 0.0, 0.5e-12, 100e-6) == pytest.approx(-0.4, rel=1e-12)
    assert drift(-2e-9, 1e-20, 0.5e-12, 100e-6) == pytest.approx(-0.4, rel=1e-6)


def test_a_resistive_pull_settles_where_its_current_stops():
    # 1 GOhm toward a level 0.3 V above, on 0.5 pF: tau 0.5 ms, so 100 us gives 1 - exp(-0.2).
    assert drift(0.3e-9, 1e-9, 0.5e-12, 100e-6) == pytest.approx(0.3 * -np.expm1(-0.2), rel=1e-9)
    assert drift(0.3e-9, 1e-9, 0.5e-12, 100e-3) == pytest.approx(0.3, rel=1e-9)


def test_held_droop_of_a_leak_on_vctrl():
    at_level = {"vctrl": -4.16e-9, "c1": 0.0, "vref": 1e-10}
    droop = held_droop(at_level, dict(at_level), 10e-3, FILTER, 0.5e-12, 100e-6)
    assert droop.vctrl == pytest.approx(-10e-3, rel=1e-3)
    # C1 follows through R, which carries C1's share of the leak.
    assert droop.vctrl - droop.c1 == pytest.approx(-FILTER.r * 4.16e-9 * 40 / 41.6, rel=1e-6)
    assert droop.vref == pytest.approx(20e-3, rel=1e-9)


def test_held_droop_of_a_pull_to_another_level():
    # 3 kOhm from vctrl to a level 0.2 V below the held one: vctrl and C1 end there.
    g = 1 / 3e3
    at_level = {"vctrl": -0.2 * g, "c1": 0.0, "vref": 0.0}
    below = {"vctrl": -0.19 * g, "c1": 0.0, "vref": 0.0}
    droop = held_droop(at_level, below, 10e-3, FILTER, 0.5e-12, 100e-6)
    assert droop.vctrl == pytest.approx(-0.2, rel=1e-9)
    assert droop.c1 == pytest.approx(-0.2, rel=1e-9)
    assert droop.vref == 0.0


def test_held_droop_refuses_a_missing_capacitance():
    currents = {node: 0.0 for node in NODES}
    with pytest.raises(MeasurementError):
        held_droop(currents, currents, 10e-3, FILTER, 0.0, 100e-6)

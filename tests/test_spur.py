import numpy as np
import pytest

from impelo.edges import MeasurementError
from impelo.spur import reference_spur, ripple

F_REF = 50e6
KVCO = 350e6


def record(amplitudes, level=0.8, periods=20, steps_per_period=200, phase=0.7):
    time = np.arange(periods * steps_per_period + 1) / (steps_per_period * F_REF)
    vctrl = np.full_like(time, level)
    for k, amplitude in enumerate(amplitudes, start=1):
        vctrl += amplitude * np.sin(2 * np.pi * k * F_REF * time + k * phase)
    return time, vctrl


def test_ripple_amplitude_and_level():
    time, vctrl = record([2e-3])
    amplitude, level = ripple(time, vctrl, F_REF)
    assert amplitude[0] == pytest.approx(2e-3, rel=1e-3)
    assert level == pytest.approx(0.8, abs=1e-6)


def test_spur_matches_narrow_band_fm():
    # 2 mV at 350 MHz/V on a 50 MHz reference gives 20 log10(0.007) = -43.1 dBc.
    time, vctrl = record([2e-3])
    spur = reference_spur(time, vctrl, F_REF, KVCO)
    assert spur.reference_dbc == pytest.approx(-43.098, abs=0.02)


def test_spur_ignores_slow_settling():
    time, vctrl = record([1e-3], periods=40)
    vctrl = vctrl + 20e-3 * np.exp(-time / 300e-9) + 2e-3 * np.sin(2 * np.pi * 1.3e6 * time)
    spur = reference_spur(time, vctrl, F_REF, KVCO)
    assert spur.amplitude[0] == pytest.approx(1e-3, rel=0.05)


def test_spur_on_an_uneven_time_step():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 400e-9], rng.uniform(0, 400e-9, 6000)]))
    vctrl = 0.6 + 4e-3 * np.cos(2 * np.pi * F_REF * time)
    spur = reference_spur(time, vctrl, F_REF, KVCO)
    assert spur.amplitude[0] == pytest.approx(4e-3, rel=2e-3)


@pytest.mark.parametrize("amplitudes, worst", [([2e-3, 1e-3], 1), ([1e-3, 6e-3], 2)])
def test_worst_harmonic_in_either_order(amplitudes, worst):
    time, vctrl = record(amplitudes)
    spur = reference_spur(time, vctrl, F_REF, KVCO, harmonics=2)
    expected = 20 * np.log10(KVCO * np.array(amplitudes) / (2 * np.array([1, 2]) * F_REF))
    assert spur.dbc == pytest.approx(expected, abs=0.02)
    assert spur.worst_harmonic == worst
    assert spur.worst_dbc == pytest.approx(max(expected), abs=0.02)


@pytest.mark.parametrize("time, vctrl, f_ref, kvco", [
    (np.linspace(0, 400e-9, 4001), np.full(4001, 0.8), F_REF, KVCO),
    (np.linspace(0, 30e-9, 301), np.full(301, 0.8), F_REF, KVCO),
    (np.linspace(0, 400e-9, 11), np.linspace(0.7, 0.8, 11), F_REF, KVCO),
    (np.linspace(0, 400e-9, 4001), np.full(4000, 0.8), F_REF, KVCO),
    (np.linspace(0, 400e-9, 4001), np.full(4001, np.nan), F_REF, KVCO),
    (np.linspace(0, 400e-9, 4001), np.full(4001, 0.8), -F_REF, KVCO),
    (np.linspace(0, 400e-9, 4001), np.full(4001, 0.8), F_REF, 0.0),
    ("garbled", [0.8], F_REF, KVCO),
])
def test_spur_rejects_bad_input(time, vctrl, f_ref, kvco):
    with pytest.raises(MeasurementError):
        reference_spur(time, vctrl, f_ref, kvco)

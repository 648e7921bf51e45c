import numpy as np
import pytest

from impelo.edges import MeasurementError
from impelo.model import Filter
from impelo.splitloop import (balanced_phase_error, both_high_widths, divider_latency,
                              expected_edges, extrapolated, fit_filter, period_charges, relative_error,
                              settled_phase_error, settling_charge, worst_relative_error)

VOLTS = np.array([0.5, 1.0, 1.5])
HERTZ = np.array([700e6, 800e6, 1000e6])


# Behavioural counter

def test_extrapolated_follows_the_end_slopes():
    values = extrapolated([0.25, 0.75, 1.25, 2.0], VOLTS, HERTZ)
    assert values == pytest.approx([650e6, 750e6, 900e6, 1200e6])


def test_expected_edges_at_a_held_control_voltage():
    time = np.linspace(0, 400e-9, 4001)
    found = expected_edges(time, np.full(time.size, 1.0), VOLTS, HERTZ, 10e-9, 16, latency=1.5e-9)
    assert found[:3] == pytest.approx(10e-9 + 1.5e-9 + np.array([1, 2, 3]) * 20e-9, abs=1e-15)
    assert found.size == 19


def test_expected_edges_count_the_new_ratio_after_the_step():
    time = np.linspace(0, 400e-9, 4001)
    found = expected_edges(time, np.full(time.size, 1.0), VOLTS, HERTZ, 0.0, 16, step_edge=3,
                           divide_after=17)
    periods = np.diff(found)
    assert periods[:2] == pytest.approx([20e-9, 20e-9], rel=1e-9)
    assert periods[2:5] == pytest.approx([21.25e-9] * 3, rel=1e-9)


def test_expected_edges_on_a_ramp():
    # f rises as 800 MHz + 400 MHz/V * 1 V/us * t, so the cycles are 800e6 t + 2e14 t^2
    time = np.linspace(0, 300e-9, 30001)
    vctrl = 1.0 + time * 1e6
    found = expected_edges(time, vctrl, VOLTS, HERTZ, 0.0, 16)
    roots = (-800e6 + np.sqrt(800e6**2 + 4 * 2e14 * 16 * np.arange(1, 4))) / (2 * 2e14)
    assert found[:3] == pytest.approx(roots, abs=1e-14)


def test_expected_edges_refuse_a_release_outside_the_record():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        expected_edges(time, np.full(time.size, 1.0), VOLTS, HERTZ, 200e-9, 16)


def test_expected_edges_refuse_a_garbled_control_wave():
    time = np.linspace(0, 100e-9, 101)
    vctrl = np.full(time.size, 1.0)
    vctrl[50] = np.nan
    with pytest.raises(MeasurementError):
        expected_edges(time, vctrl, VOLTS, HERTZ, 10e-9, 16)


# Divider latency and counts

def oscillator(start, period, count):
    return start + period * np.arange(count)


def test_divider_latency_beyond_the_count():
    edges = oscillator(0.3e-9, 1.25e-9, 60)
    latency, period = divider_latency(2e-9, edges, [2e-9 + 16 * 1.25e-9 + 1.7e-9, 50e-9], 16)
    assert latency == pytest.approx(1.7e-9, abs=1e-15)
    assert period == pytest.approx(1.25e-9)


def test_divider_latency_takes_the_first_edge_after_the_release():
    edges = oscillator(0.3e-9, 1.25e-9, 60)
    latency, _ = divider_latency(10e-9, edges, [1e-9, 10e-9 + 20e-9 + 0.5e-9], 16)
    assert latency == pytest.approx(0.5e-9, abs=1e-15)


def test_divider_latency_refuses_a_divided_edge_too_soon():
    edges = oscillator(0.3e-9, 1.25e-9, 60)
    with pytest.raises(MeasurementError):
        divider_latency(2e-9, edges, [2e-9 + 8 * 1.25e-9], 16)


def test_divider_latency_refuses_no_divided_edge():
    with pytest.raises(MeasurementError):
        divider_latency(2e-9, oscillator(0.3e-9, 1.25e-9, 60), [1e-9], 16)


# Reset overlap

def pulses(starts, width, stop=100e-9, step=1e-12):
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = 1.8
    return time, wave


def test_both_high_widths_measure_the_overlap():
    time, up = pulses([10e-9, 30e-9], 1.2e-9)
    _, dn = pulses([10.9e-9, 30.9e-9], 0.3e-9)
    assert both_high_widths(time, up, dn, 0.9) == pytest.approx([0.3e-9, 0.3e-9], abs=2e-12)


def test_both_high_widths_are_symmetric_in_the_waveforms():
    time, up = pulses([10e-9], 1.0e-9)
    _, dn = pulses([10.6e-9], 0.35e-9)
    assert both_high_widths(time, dn, up, 0.9) == pytest.approx([0.35e-9], abs=2e-12)


def test_both_high_widths_refuse_pulses_that_never_meet():
    time, up = pulses([10e-9], 1e-9)
    _, dn = pulses([20e-9], 1e-9)
    with pytest.raises(MeasurementError):
        both_high_widths(time, up, dn, 0.9)


# Filter fit

def responses(loop_filter, frequency, conductance=0.0):
    s = 2j * np.pi * frequency
    branch = loop_filter.r + 1 / (s * loop_filter.c1)
    vctrl = 1 / (s * loop_filter.c2 + conductance + 1 / branch)
    return vctrl, vctrl / branch / (s * loop_filter.c1)


def test_fit_filter_recovers_the_parts():
    truth = Filter(r=15.7e3, c1=25.9e-12, c2=1.1e-12)
    frequency = np.logspace(5, 7.3, 9)
    fit = fit_filter(frequency, *responses(truth, frequency, conductance=1e-7))
    assert fit.loop_filter.r == pytest.approx(truth.r, rel=1e-6)
    assert fit.loop_filter.c1 == pytest.approx(truth.c1, rel=1e-6)
    assert fit.loop_filter.c2 == pytest.approx(truth.c2, rel=1e-6)
    assert fit.conductance == pytest.approx(1e-7, rel=1e-4)
    assert fit.residual < 1e-9


def test_fit_filter_tells_the_two_capacitors_apart():
    first = Filter(r=15.7e3, c1=25.9e-12, c2=1.1e-12)
    second = Filter(r=15.7e3, c1=25.9e-12, c2=2.2e-12)
    frequency = np.logspace(5, 7.3, 9)
    assert fit_filter(frequency, *responses(second, frequency)).loop_filter.c2 == pytest.approx(2.2e-12, rel=1e-6)
    assert fit_filter(frequency, *responses(first, frequency)).loop_filter.c2 == pytest.approx(1.1e-12, rel=1e-6)


def test_fit_filter_refuses_swapped_nodes():
    truth = Filter(r=15.7e3, c1=25.9e-12, c2=1.1e-12)
    frequency = np.logspace(5, 7.3, 9)
    vctrl, c1_top = responses(truth, frequency)
    with pytest.raises(MeasurementError):
        fit_filter(frequency, c1_top, vctrl)


def test_fit_filter_refuses_a_garbled_response():
    truth = Filter(r=15.7e3, c1=25.9e-12, c2=1.1e-12)
    frequency = np.logspace(5, 7.3, 9)
    vctrl, c1_top = responses(truth, frequency)
    vctrl[3] = np.nan
    with pytest.raises(MeasurementError):
        fit_filter(frequency, vctrl, c1_top)
    with pytest.raises(MeasurementError):
        fit_filter(frequency[:-1], *responses(truth, frequency))


# Model against transistors

def test_relative_error_is_against_the_transistors():
    assert relative_error(0.6e-6, 0.5e-6) == pytest.approx(0.2)
    assert relative_error(0.4e-6, 0.5e-6) == pytest.approx(0.2)
    assert relative_error(1.0e-6, 0.5e-6) == pytest.approx(1.0)


def test_relative_error_refuses_a_zero_transistor_value():
    with pytest.raises(MeasurementError):
        relative_error(0.1, 0.0)


@pytest.mark.parametrize("pairs, worst, index", [([(0.6, 0.5), (0.45, 0.5)], 0.2, 0),
                                                 ([(0.45, 0.5), (0.6, 0.5)], 0.2, 1)])
def test_worst_relative_error_in_either_order(pairs, worst, index):
    found, where = worst_relative_error(pairs)
    assert found == pytest.approx(worst)
    assert where == index


def test_worst_relative_error_refuses_nothing_to_compare():
    with pytest.raises(MeasurementError):
        worst_relative_error([])


def test_worst_relative_error_refuses_a_missing_value():
    with pytest.raises(MeasurementError):
        worst_relative_error([(0.6, 0.5), (np.nan, 0.5)])


# Static phase error from the charge balance

def test_period_charges_add_both_capacitors():
    loop_filter = Filter(r=15e3, c1=25e-12, c2=1e-12)
    time = np.linspace(0, 100e-9, 1001)
    c1_top = 0.8 + 1e3 * time
    vctrl = 0.8 + 2e3 * time
    charges = period_charges(time, vctrl, c1_top, [10e-9, 30e-9, 50e-9], loop_filter)
    assert charges == pytest.approx([25e-12 * 20e-6 + 1e-12 * 40e-6] * 2, rel=1e-9)


def test_period_charges_refuse_a_sample_outside_the_record():
    loop_filter = Filter(r=15e3, c1=25e-12, c2=1e-12)
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        period_charges(time, np.ones(time.size), np.ones(time.size), [10e-9, 120e-9], loop_filter)


def settling_tail(static=-20e-12, icp=50e-6):
    errors = static + 60e-12 * 0.94 ** np.arange(40)
    return errors, icp * (errors - static)


def test_balanced_phase_error_removes_the_settling():
    errors, charges = settling_tail()
    assert balanced_phase_error(errors, charges, 50e-6, 20, 100e-12) == pytest.approx(-20e-12, abs=1e-18)
    assert np.mean(errors[-20:]) > -10e-12


def test_balanced_phase_error_needs_the_right_current():
    errors, charges = settling_tail()
    assert balanced_phase_error(errors, charges, 25e-6, 20, 100e-12) < -25e-12


def test_balanced_phase_error_follows_the_charge_sign():
    errors, charges = settling_tail()
    assert balanced_phase_error(errors, -charges, 50e-6, 20, 100e-12) > 0


def test_balanced_phase_error_refuses_an_unlocked_tail():
    errors, charges = settling_tail(static=-90e-12)
    errors[-5] = 150e-12
    with pytest.raises(MeasurementError):
        balanced_phase_error(errors, charges, 50e-6, 20, 100e-12)


def test_balanced_phase_error_refuses_mismatched_inputs():
    errors, charges = settling_tail()
    with pytest.raises(MeasurementError):
        balanced_phase_error(errors, charges[:-1], 50e-6, 20, 100e-12)
    with pytest.raises(MeasurementError):
        balanced_phase_error(errors, charges, 0.0, 20, 100e-12)


def test_balanced_phase_error_without_a_window_reads_an_unlocked_tail():
    errors, charges = settling_tail(static=-140e-12)
    assert balanced_phase_error(errors, charges, 50e-6, 20) == pytest.approx(-140e-12, abs=1e-18)


def tail_with_charges(static=-5e-12, start=60e-12, decay=0.9, count=60, icp=50e-6):
    """Errors settling on the static error, and each period's charge of one edge fewer."""
    errors = static + start * decay ** np.arange(count)
    return errors, icp * (errors[:-1] - static)


def test_settled_phase_error_reads_a_settled_tail():
    errors, charges = tail_with_charges()
    settled = settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)
    assert settled.balance == pytest.approx(-5e-12, abs=1e-18)
    assert settled.mean == pytest.approx(np.mean(errors[-21:-1]))
    assert abs(settled.mean - settled.balance) <= 3e-12


def test_settled_phase_error_fails_while_the_tail_still_settles():
    errors, charges = tail_with_charges(count=30)
    assert balanced_phase_error(errors[:-1], charges, 50e-6, 20, 100e-12) == pytest.approx(-5e-12, abs=1e-18)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)


def test_settled_phase_error_leaves_out_the_last_edge():
    errors, charges = tail_with_charges()
    errors[-1] = 90e-12
    settled = settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)
    assert settled.mean == pytest.approx(np.mean(errors[-21:-1]))


def test_settled_phase_error_refuses_an_unlocked_last_edge():
    errors, charges = tail_with_charges()
    errors[-1] = 150e-12
    with pytest.raises(MeasurementError, match="not locked"):
        settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)


def test_settled_phase_error_needs_a_period_beyond_the_count():
    errors, charges = tail_with_charges(count=20)
    with pytest.raises(MeasurementError):
        settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)


def test_agreement_is_the_net_charge_over_count_icp():
    errors, _ = tail_with_charges()
    charges = np.zeros(errors.size - 1)
    charges[-20:] = settling_charge(3e-12, 20, 50e-6) * 0.99 / 20
    settled = settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)
    assert settled.mean - settled.balance == pytest.approx(2.97e-12, rel=1e-9)
    charges[-20:] *= 1.02
    with pytest.raises(MeasurementError):
        settled_phase_error(errors, charges, 50e-6, 20, 3e-12, 100e-12)


def test_settling_charge_refuses_a_zero_current():
    with pytest.raises(MeasurementError):
        settling_charge(3e-12, 20, 0.0)

"""Measurements for the split loop bench and its comparison with the model."""

from dataclasses import dataclass

import numpy as np

from impelo.edges import MeasurementError, check_increasing, checked_series, crossings
from impelo.model import Filter


# Behavioural oscillator and dividers

def extrapolated(x, points, values):
    """Piecewise-linear table, extended by its end slopes as ngspice's pwl() is."""
    points = checked_series(points, "table points")
    values = checked_series(values, "table values")
    if points.size != values.size:
        raise MeasurementError(f"{points.size} table points but {values.size} values")
    check_increasing(points, "table points")
    x = np.asarray(x, dtype=float)
    result = np.interp(x, points, values)
    low, high = x < points[0], x > points[-1]
    result[low] = values[0] + (x[low] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    result[high] = values[-1] + (x[high] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return result


def expected_edges(time, vctrl, volts, hertz, release, divide, latency=0.0, step_edge=None,
                   divide_after=None):
    """Divided edges of an ideal counter that follows the tabulated curve from a release.

    The counter counts oscillator cycles from the release, its first edge
    comes after divide cycles, and from edge step_edge on it counts
    divide_after. Every edge is delayed by latency. The frequency is
    integrated by the trapezoidal rule between the samples of vctrl.
    """
    time = checked_series(time, "time")
    vctrl = checked_series(vctrl, "vctrl")
    if time.size != vctrl.size:
        raise MeasurementError(f"time has {time.size} samples but vctrl has {vctrl.size}")
    check_increasing(time, "time")
    if not time[0] <= release < time[-1]:
        raise MeasurementError("the release lies outside the record")
    if divide < 1 or (step_edge is not None and (divide_after is None or divide_after < 1 or step_edge < 1)):
        raise MeasurementError("the divide ratios and the step edge must be positive")

    # Oscillator cycles since the release, trapezoidal on the samples
    after = time > release
    grid = np.concatenate([[release], time[after]])
    level = np.concatenate([[np.interp(release, time, vctrl)], vctrl[after]])
    frequency = extrapolated(level, volts, hertz)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(grid))])

    # Count of divided edges at each sample
    count = cycles / divide
    if step_edge is not None:
        later = count > step_edge
        count[later] = step_edge + (cycles[later] - step_edge * divide) / divide_after
    whole = np.arange(1, int(np.floor(count[-1])) + 1)
    if whole.size == 0:
        raise MeasurementError("the record holds no divided edge after the release")
    return np.interp(whole, count, grid) + latency


def divider_latency(release, oscillator_edges, divided_edges, divide):
    """Delay from the release to the first divided edge, beyond divide oscillator cycles.

    The oscillator period is the mean over the cycles between the release and
    the first divided edge.
    """
    oscillator = checked_series(oscillator_edges, "oscillator edges")
    divided = checked_series(divided_edges, "divided edges", minimum=1)
    check_increasing(oscillator, "oscillator edges")
    if divide < 1:
        raise MeasurementError("the divide ratio must be positive")
    divided = divided[divided > release]
    if divided.size == 0:
        raise MeasurementError("no divided edge after the release")
    first = divided[0]
    inside = oscillator[(oscillator > release) & (oscillator <= first)]
    if inside.size < divide:
        raise MeasurementError(f"only {inside.size} oscillator edges before the first divided edge, "
                               f"fewer than {divide}")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return float(first - release - divide * period), float(period)


# Pump and filter

def both_high_widths(time, first, second, threshold):
    """Durations of the pulses where both waveforms are above the threshold."""
    time = checked_series(time, "time")
    first = checked_series(first, "first waveform")
    second = checked_series(second, "second waveform")
    if not time.size == first.size == second.size:
        raise MeasurementError("the waveforms and time differ in length")
    both = np.minimum(first, second)
    rising = crossings(time, both, threshold)
    falling = crossings(time, both, threshold, rising=False)
    falling = falling[falling > rising[0]] if rising.size else falling
    count = min(rising.size, falling.size)
    if count == 0:
        raise MeasurementError("the two waveforms are never high together")
    if np.any(falling[:count] <= rising[:count]):
        raise MeasurementError("the overlap pulses do not pair up")
    return falling[:count] - rising[:count]


@dataclass
class FilterFit:
    loop_filter: Filter
    conductance: float  # S from vctrl to ground, the bench's bias resistor included
    residual: float  # worst misfit of the injected current, share of 1 A


def fit_filter(frequency, vctrl, c1_top):
    """R, C1 and C2 from 1 A injected into vctrl, with the response at vctrl and at C1's top.

    The current into vctrl is j w C2 Vv + G Vv + j w C1 Vc, and the drop across
    R carries the C1 current, Vv - Vc = j w R C1 Vc. C2 then holds every
    capacitance on vctrl.
    """
    frequency = checked_series(frequency, "frequency", minimum=2)
    try:
        vctrl = np.asarray(vctrl, dtype=complex)
        c1_top = np.asarray(c1_top, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasurementError("the responses are not complex series") from error
    if not frequency.size == vctrl.size == c1_top.size:
        raise MeasurementError("frequency and responses differ in length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(c1_top))):
        raise MeasurementError("a response is not finite")
    if np.any(frequency <= 0):
        raise MeasurementError("frequencies must be positive")

    omega = 2 * np.pi * frequency
    columns = np.column_stack([1j * omega * vctrl, vctrl, 1j * omega * c1_top])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(frequency.size), np.zeros(frequency.size)])
    (c2, conductance, c1), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not (c1 > 0 and c2 > 0):
        raise MeasurementError(f"the fit gives C1 = {c1:.3g} F and C2 = {c2:.3g} F")
    drop = vctrl - c1_top
    carried = 1j * omega * c1 * c1_top
    r = float(np.real(np.vdot(carried, drop) / np.vdot(carried, carried)))
    if not r > 0:
        raise MeasurementError(f"the fit gives R = {r:.3g} Ohm")
    misfit = np.abs(columns @ np.array([c2, conductance, c1]) - 1)
    misfit = np.concatenate([misfit, np.abs(drop - r * carried) / np.abs(drop)])
    return FilterFit(loop_filter=Filter(r=r, c1=float(c1), c2=float(c2)),
                     conductance=float(conductance), residual=float(np.max(misfit)))


# Model against transistors

def relative_error(model_value, transistor_value):
    """|model - transistor| / |transistor|."""
    for name, value in (("model value", model_value), ("transistor value", transistor_value)):
        if not np.isfinite(value):
            raise MeasurementError(f"the {name} is not finite")
    if transistor_value == 0:
        raise MeasurementError("the transistor value is zero, so no relative error exists")
    return abs(model_value - transistor_value) / abs(transistor_value)


def worst_relative_error(pairs):
    """Largest relative error over (model, transistor) pairs, with its index."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no pairs to compare")
    errors = [relative_error(model_value, transistor_value) for model_value, transistor_value in pairs]
    index = int(np.argmax(errors))
    return errors[index], index


# Static phase error

def period_charges(time, vctrl, c1_top, sample_times, loop_filter):
    """Net charge into the filter between consecutive sample times, C1 dV(C1) + C2 dV(vctrl)."""
    time = checked_series(time, "time")
    vctrl = checked_series(vctrl, "vctrl")
    c1_top = checked_series(c1_top, "C1 top")
    samples = checked_series(sample_times, "sample times")
    if not time.size == vctrl.size == c1_top.size:
        raise MeasurementError("the waveforms and time differ in length")
    check_increasing(time, "time")
    check_increasing(samples, "sample times")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasurementError("a sample time lies outside the record")
    return (loop_filter.c1 * np.diff(np.interp(samples, time, c1_top))
            + loop_filter.c2 * np.diff(np.interp(samples, time, vctrl)))


def balanced_phase_error(errors, charges, icp, count, window=None):
    """Phase error at which the pump's net charge per period is zero, from the last count periods.

    Each period's error less its net charge over Icp is the error that would
    have balanced it, so the slow settling still left in a locked tail drops
    out of the mean. With a window, every averaged period must be within it.
    """
    errors = checked_series(errors, "phase errors", minimum=1)
    charges = checked_series(charges, "charges", minimum=1)
    if errors.size != charges.size:
        raise MeasurementError(f"{errors.size} phase errors but {charges.size} charges")
    if not (np.isfinite(icp) and icp > 0):
        raise MeasurementError("the pump current must be positive")
    if count < 1 or count > errors.size:
        raise MeasurementError(f"cannot average the last {count} of {errors.size} periods")
    if window is not None and np.any(np.abs(errors[-count:]) > window):
        raise MeasurementError("the loop is not locked over the averaged periods")
    return float(np.mean(errors[-count:] - charges[-count:] / icp))


@dataclass
class SettledError:
    mean: float  # mean error of the averaged periods
    balance: float  # the error at which their net charge would be zero


def settled_phase_error(errors, charges, icp, count, tolerance, window):
    """Mean and balance of the count periods before the last edge, which must agree within tolerance.

    charges[k] is the net charge of period k, so the last edge has none and
    is left out of both figures. It must still be within the window, as must
    every averaged period. The two figures differ by the net charge of the
    averaged periods over count Icp, so they agree only once the filter's
    voltages have stopped moving, which is the settled static phase error.
    """
    errors = checked_series(errors, "phase errors", minimum=1)
    if errors.size < count + 1:
        raise MeasurementError(f"cannot average {count} periods before the last of {errors.size} edges")
    if np.any(np.abs(errors[-count - 1:]) > window):
        raise MeasurementError(f"the loop is not locked over the last {count + 1} edges")
    balance = balanced_phase_error(errors[:-1], charges, icp, count, window)
    mean = float(np.mean(errors[-count - 1:-1]))
    if not abs(mean - balance) <= tolerance:
        raise MeasurementError(f"the mean {mean * 1e12:.2f} ps and the balance {balance * 1e12:.2f} ps of the "
                               f"last {count} periods differ by more than {tolerance * 1e12:.1f} ps, so the "
                               "error has not settled")
    return SettledError(mean=mean, balance=balance)


def settling_charge(tolerance, count, icp):
    """Largest net charge of count periods at which their mean error and balance agree within tolerance."""
    if not (np.isfinite(icp) and icp > 0 and tolerance > 0 and count >= 1):
        raise MeasurementError("the tolerance, count and pump current must be positive")
    return tolerance * count * icp

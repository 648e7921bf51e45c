"""Edge times, phase error, lock and step response from sampled waveforms."""

from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""


LOCK_WINDOW = 100e-12
LOCK_COUNT = 20
SETTLE_BAND = 0.05


def checked_series(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a numeric series") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def check_increasing(times, name):
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} must be strictly increasing")


def crossings(time, value, threshold, rising=True):
    """Times where the waveform crosses the threshold, by linear interpolation."""
    time = checked_series(time, "time")
    value = checked_series(value, "value")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} samples but value has {value.size}")
    check_increasing(time, "time")
    if not np.isfinite(threshold):
        raise MeasurementError("threshold is not finite")

    # Counting a sample that sits exactly on the threshold with the later side
    # keeps one crossing per edge.
    above = value >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    before, after = value[index], value[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class PhaseErrors:
    time: np.ndarray  # the nearest reference edge
    error: np.ndarray  # divided edge minus reference edge, positive when div lags
    reference_index: np.ndarray


def phase_errors(reference_edges, divided_edges):
    """Phase error of every divided edge against its nearest reference edge."""
    reference = checked_series(reference_edges, "reference edges", minimum=2)
    divided = checked_series(divided_edges, "divided edges", minimum=1)
    check_increasing(reference, "reference edges")
    check_increasing(divided, "divided edges")

    # An edge beyond the reference record has no period to be measured in.
    period = np.median(np.diff(reference))
    if divided[0] < reference[0] - period / 2 or divided[-1] > reference[-1] + period / 2:
        raise MeasurementError("a divided edge lies outside the reference record")

    right = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    left = right - 1
    nearest = np.where(divided - reference[left] <= reference[right] - divided, left, right)
    return PhaseErrors(time=reference[nearest], error=divided - reference[nearest],
                       reference_index=nearest)


@dataclass
class Release:
    edge: float  # first divided edge after the release
    error: float  # that edge minus its nearest reference edge
    shift: float  # delay to add to the reference so that the error becomes the target


def release_timing(reference_edges, divided_edges, release, target):
    """The first divided edge after the release, its phase error, and the reference shift giving the target."""
    divided = checked_series(divided_edges, "divided edges", minimum=1)
    check_increasing(divided, "divided edges")
    if not np.isfinite(release) or not np.isfinite(target):
        raise MeasurementError("the release time and the target must be finite")
    divided = divided[divided > release]
    if divided.size == 0:
        raise MeasurementError("no divided edge after the release")
    first = phase_errors(reference_edges, divided[:1])
    error = float(first.error[0])
    return Release(edge=float(divided[0]), error=error, shift=error - target)


@dataclass
class Lock:
    index: int  # first edge of the first clean run
    time: float
    flag_time: float  # the edge completing the run, where a detector would flag lock
    holds: bool  # the error stays within the window to the end of the record


def lock(times, errors, window=LOCK_WINDOW, count=LOCK_COUNT):
    """First run of count consecutive edges within the window, or None."""
    times = checked_series(times, "edge times", minimum=1)
    errors = checked_series(errors, "phase errors", minimum=1)
    if times.size != errors.size:
        raise MeasurementError(f"{times.size} edge times but {errors.size} phase errors")
    if window <= 0 or count < 1:
        raise MeasurementError("the lock window and count must be positive")

    inside = np.abs(errors) <= window
    run = 0
    for index, clean in enumerate(inside):
        run = run + 1 if clean else 0
        if run == count:
            start = index - count + 1
            return Lock(index=start, time=float(times[start]), flag_time=float(times[index]),
                        holds=bool(np.all(inside[start:])))
    return None


def static_phase_error(errors, count, window=LOCK_WINDOW):
    """Mean phase error of the last count periods, which must all be locked."""
    errors = checked_series(errors, "phase errors", minimum=1)
    if count < 1 or count > errors.size:
        raise MeasurementError(f"cannot average the last {count} of {errors.size} periods")
    tail = errors[-count:]
    if np.any(np.abs(tail) > window):
        raise MeasurementError("the loop is not locked over the averaged periods")
    return float(np.mean(tail))


@dataclass
class StepResponse:
    initial: float
    final: float
    settling_time: float  # from the step to the first sample after which it stays in band
    settling_index: int
    overshoot: float  # peak excursion past the final value as a share of the step


def step_response(times, values, step_time, initial=None, final=None, band=SETTLE_BAND, tail=10):
    """Settling and overshoot of a quantity sampled once a reference period.

    The initial value defaults to the last sample before the step and the final
    value to the mean of the last tail samples.
    """
    times = checked_series(times, "sample times")
    values = checked_series(values, "values")
    if times.size != values.size:
        raise MeasurementError(f"{times.size} sample times but {values.size} values")
    check_increasing(times, "sample times")
    if not times[0] <= step_time < times[-1]:
        raise MeasurementError("the step lies outside the record")

    after = times >= step_time
    if initial is None:
        if after[0]:
            raise MeasurementError("no sample before the step to take the initial value from")
        initial = values[~after][-1]
    if final is None:
        if np.count_nonzero(after) < tail:
            raise MeasurementError(f"fewer than {tail} samples after the step")
        final = np.mean(values[-tail:])
    step = final - initial
    if not np.isfinite(step) or abs(step) <= 1e-9 * max(abs(initial), abs(final), 1e-30):
        raise MeasurementError("the step is zero or not finite")

    response = values[after]
    response_times = times[after]
    outside = np.flatnonzero(np.abs(response - final) > band * abs(step))
    if outside.size and outside[-1] == response.size - 1:
        raise MeasurementError("the response does not settle within the record")
    settled = outside[-1] + 1 if outside.size else 0

    past = np.max((response - final) * np.sign(step))
    return StepResponse(initial=float(initial), final=float(final),
                        settling_time=float(response_times[settled] - step_time),
                        settling_index=int(np.flatnonzero(after)[settled]),
                        overshoot=float(max(past, 0.0) / abs(step)))

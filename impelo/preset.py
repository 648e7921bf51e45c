"""Measurements for the preset bench."""

import numpy as np

from impelo.edges import MeasurementError, check_increasing, checked_series


def _series(time, wave, name):
    time = checked_series(time, "time")
    wave = checked_series(wave, name)
    if time.size != wave.size:
        raise MeasurementError(f"time has {time.size} samples but {name} has {wave.size}")
    check_increasing(time, "time")
    return time, wave


def preset_level(time, vmid, start):
    """Mean of vmid from start to the end of the run, and its peak-to-peak there."""
    time, vmid = _series(time, vmid, "vmid")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"the run holds under two samples after {start:.3e} s")
    return float(np.mean(vmid[window])), float(np.ptp(vmid[window]))


def mean_between(time, wave, start, stop, name="wave"):
    """Time average of the wave from start to stop, by the trapezoid rule over the samples and both ends."""
    time, wave = _series(time, wave, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{name} does not span {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def error_at(time, wave, level, when, name="wave"):
    """Distance of the wave from the level at one time, read by interpolation."""
    time, wave = _series(time, wave, name)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{name} does not reach {when:.3e} s")
    return abs(float(np.interp(when, time, wave)) - level)


def settling_time(time, wave, level, limit, until, name="wave"):
    """First sample after the last one farther than limit from the level, among those before until.

    A wave still that far off at until gives until itself.
    """
    time, wave = _series(time, wave, name)
    quiet = time < until
    if not np.any(quiet) or time[-1] < until:
        raise MeasurementError(f"{name} does not span {until:.3e} s")
    outside = np.nonzero(np.abs(wave[quiet] - level) > limit)[0]
    if not outside.size:
        return float(time[0])
    if outside[-1] + 1 >= np.count_nonzero(quiet):
        return float(until)
    return float(time[outside[-1] + 1])


def worst(errors):
    """Name and value of the largest error."""
    if not errors:
        raise MeasurementError("no errors to compare")
    values = {name: float(value) for name, value in errors.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("an error is not finite")
    name = max(values, key=values.get)
    return name, values[name]

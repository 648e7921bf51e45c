"""Loop model parameters from block runs: tuning curves from a control ramp, settling and droop."""

from dataclasses import dataclass

import numpy as np

from impelo.edges import MeasurementError, check_increasing, checked_series, crossings

# Lags tried when lining up the rising and falling halves of a ramp
LAGS = np.arange(0.0, 6e-9, 0.05e-9)


@dataclass
class RampCurve:
    volts: np.ndarray
    hertz: np.ndarray
    lag: float  # s, control to frequency


def ramp_curve(time, wave, vctrl, threshold, rising, falling, grid, lags=LAGS):
    """A band's curve from one control ramp up and back down.

    Each oscillator cycle gives a frequency, placed at the control voltage of
    its middle. The oscillator follows the control with a lag, so the rising
    half reads low and the falling half high. We pick the lag that lines the
    two halves up inside the grid, and average them on the grid.
    """
    time = checked_series(time, "time")
    wave = checked_series(wave, "wave")
    vctrl = checked_series(vctrl, "control")
    grid = checked_series(grid, "grid")
    if not time.size == wave.size == vctrl.size:
        raise MeasurementError("time, wave and control differ in length")
    check_increasing(time, "time")
    check_increasing(grid, "grid")
    edges = crossings(time, wave, threshold)
    middle = (edges[1:] + edges[:-1]) / 2
    frequency = 1 / np.diff(edges)

    halves = []
    for start, stop in (rising, falling):
        inside = (middle > start) & (middle < stop)
        if np.count_nonzero(inside) < 6:
            raise MeasurementError(f"only {np.count_nonzero(inside)} cycles from {start:g} to {stop:g} s")
        halves.append((middle[inside], frequency[inside]))

    def on_grid(lag):
        curves = []
        for when, rate in halves:
            level = np.interp(when - lag, time, vctrl)
            order = np.argsort(level)
            level, rate = level[order], rate[order]
            if level[0] > grid[0] or level[-1] < grid[-1]:
                return None
            curves.append(np.interp(grid, level, rate))
        return curves

    scored = []
    for lag in lags:
        curves = on_grid(lag)
        if curves is not None:
            scored.append((float(np.sum((curves[0] - curves[1]) ** 2)), lag, curves))
    if not scored:
        raise MeasurementError("the ramp does not cover the grid in both directions")
    _, lag, (up, down) = min(scored, key=lambda item: item[0])
    hertz = (up + down) / 2
    if np.any(np.diff(hertz) <= 0):
        raise MeasurementError("the curve does not rise with the control voltage")
    return RampCurve(volts=grid.copy(), hertz=hertz, lag=float(lag))


class NotSettledError(MeasurementError):
    """The value is still outside its band at the end of the record."""


def settling_time(time, value, start, final, tolerance):
    """Time from start until the value stays within tolerance of final to the end of the record."""
    time = checked_series(time, "time")
    value = checked_series(value, "value")
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    check_increasing(time, "time")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("the start lies outside the record")
    if not tolerance > 0:
        raise MeasurementError("the tolerance must be positive")
    after = time >= start
    outside = np.flatnonzero(np.abs(value[after] - final) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(after) - 1:
        raise NotSettledError("the value does not settle within the record")
    return float(time[after][outside[-1] + 1] - start)


@dataclass
class Droop:
    vctrl: float  # change over the standby, V
    c1: float
    vref: float


def drift(current, conductance, capacitance, duration):
    """Change of a floating node fed a current that falls by conductance per volt it moves.

    It heads exponentially for the level where the current stops, and for a
    small conductance this is the plain ramp current duration / capacitance.
    """
    x = conductance * duration / capacitance
    share = 1.0 if abs(x) < 1e-12 else -np.expm1(-x) / x
    return current * duration / capacitance * share


def held_droop(at_level, below, step, loop_filter, vref_capacitance, duration):
    """Droop of vctrl, C1 and vref over a standby, from their currents at two levels.

    at_level and below hold the currents into each held node (vctrl, c1, vref)
    from the rest of the circuit, with all three forced to the held level and
    then step lower. vctrl and C1 move together through R over a long standby,
    and the drop across R is what carries C1's share of the ramp.
    """
    if not step > 0 or not duration > 0 or not vref_capacitance > 0:
        raise MeasurementError("the step, duration and vref capacitance must be positive")
    slope = {node: (below[node] - at_level[node]) / step for node in ("vctrl", "c1", "vref")}
    total = loop_filter.c1 + loop_filter.c2
    current = at_level["vctrl"] + at_level["c1"]
    conductance = slope["vctrl"] + slope["c1"]
    change = drift(current, conductance, total, duration)
    rate = current / total * np.exp(-conductance * duration / total)
    into_c1 = at_level["c1"] - slope["c1"] * change
    across = loop_filter.r * (loop_filter.c1 * rate - into_c1)
    vref = drift(at_level["vref"], slope["vref"], vref_capacitance, duration)
    return Droop(vctrl=float(change), c1=float(change - across), vref=float(vref))

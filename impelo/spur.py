"""Reference spur from control ripple and oscillator gain."""

from dataclasses import dataclass

import numpy as np

from impelo.edges import MeasurementError, check_increasing, checked_series

POINTS_PER_PERIOD = 64


@dataclass
class Spur:
    amplitude: np.ndarray  # ripple amplitude at k times the reference, V
    dbc: np.ndarray  # sideband at k times the reference offset
    level: float  # mean control voltage, V

    @property
    def reference_dbc(self):
        return float(self.dbc[0])

    @property
    def worst_dbc(self):
        return float(np.max(self.dbc))

    @property
    def worst_harmonic(self):
        return int(np.argmax(self.dbc)) + 1


def ripple(time, vctrl, f_ref, harmonics=1, periods=None):
    """Amplitude of vctrl at each harmonic of the reference, and its mean.

    The last whole reference periods of the record are resampled on a uniform
    grid, because a simulator's uneven steps would otherwise weight the fit
    toward the edges. A cubic is fitted with the tones, so slow settling does
    not leak into them.
    """
    time = checked_series(time, "time")
    vctrl = checked_series(vctrl, "vctrl")
    if time.size != vctrl.size:
        raise MeasurementError(f"time has {time.size} samples but vctrl has {vctrl.size}")
    check_increasing(time, "time")
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise MeasurementError("the reference frequency must be positive")
    if harmonics < 1 or harmonics >= POINTS_PER_PERIOD // 4:
        raise MeasurementError(f"cannot resolve {harmonics} harmonics")

    period = 1 / f_ref
    whole = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is not None:
        if periods > whole:
            raise MeasurementError(f"the record holds {whole} whole periods, not {periods}")
        whole = periods
    if whole < 2:
        raise MeasurementError("the record holds fewer than two reference periods")
    if np.max(np.diff(time)) > period / 8:
        raise MeasurementError("the record is sampled too coarsely for the reference tone")

    # Uniform grid over whole periods
    count = whole * POINTS_PER_PERIOD
    grid = time[-1] - whole * period + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, vctrl)

    # Level, drift and tones by least squares
    phase = 2 * np.pi * f_ref * (grid - grid[0])
    span = (grid - grid.mean()) / (whole * period)
    columns = [np.ones(count), span, span**2, span**3]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    tones = fit[4:].reshape(harmonics, 2)
    return np.hypot(tones[:, 0], tones[:, 1]), float(fit[0])


def reference_spur(time, vctrl, f_ref, kvco, harmonics=1, periods=None):
    """Spur from vctrl ripple by narrow-band FM, 20 log10(Kvco A_k / (2 k f_ref)).

    kvco is the oscillator gain in Hz/V at the locked point. The first entry is
    the spur at the reference offset, the one the specification limits.
    """
    if not (np.isfinite(kvco) and kvco > 0):
        raise MeasurementError("the oscillator gain must be positive")
    amplitude, level = ripple(time, vctrl, f_ref, harmonics, periods)
    # Below a nanovolt the figure is the simulator's tolerance, not the circuit.
    if not np.all(amplitude > 1e-9):
        raise MeasurementError("no ripple found at a reference harmonic")
    order = np.arange(1, harmonics + 1)
    dbc = 20 * np.log10(kvco * amplitude / (2 * order * f_ref))
    return Spur(amplitude=amplitude, dbc=dbc, level=level)

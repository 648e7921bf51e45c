"""Static phase error from the pump's net charge a reference period."""

from dataclasses import dataclass

import numpy as np

from impelo.edges import MeasurementError


@dataclass
class Point:
    vctrl: float
    code: int
    error: float        # s, div after ref at which the net charge is zero
    icp: float          # A
    vref_error: float   # V, vref less vctrl
    steer_error: float  # V, steer less vref


def phase_error(charge, periods, icp):
    """Static phase error (s) of a net charge over whole periods, div after ref counted positive.

    Charge into the filter calls for the dn pulse to be longer, so div leads and the error is negative.
    """
    if periods <= 0:
        raise MeasurementError("a window must hold at least one period")
    if not np.isfinite(icp) or icp <= 0:
        raise MeasurementError(f"no pump current ({icp!r} A)")
    return -charge / periods / icp


def settled(errors, vrefs, tolerance, vref_tolerance):
    """The last window's error once the two windows agree; refuses a point that still moves."""
    if len(errors) != 2 or len(vrefs) != 2:
        raise MeasurementError("a point needs two windows")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(vrefs)):
        raise MeasurementError("a window holds a value that is not finite")
    moved = abs(errors[1] - errors[0])
    if moved > tolerance:
        raise MeasurementError(f"the error moved {moved * 1e12:.2f} ps between the last two windows")
    moved = abs(vrefs[1] - vrefs[0])
    if moved > vref_tolerance:
        raise MeasurementError(f"vref moved {moved * 1e3:.3f} mV between the last two windows")
    return errors[1]


def worst(points):
    """The point with the largest error magnitude."""
    if not points:
        raise MeasurementError("no points")
    return max(points, key=lambda point: abs(point.error))


def sensitivity(offsets, errors):
    """Change of the static phase error for a unit of op-amp offset (s/V), by a straight line."""
    offsets, errors = np.asarray(offsets, dtype=float), np.asarray(errors, dtype=float)
    if offsets.size < 2 or np.ptp(offsets) == 0:
        raise MeasurementError("the sensitivity needs two different offsets")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not finite")
    return np.polyfit(offsets, errors, 1)[0]

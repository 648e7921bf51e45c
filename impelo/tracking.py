"""How fast the switched-capacitor filter takes vref back to vctrl."""

import numpy as np

from impelo.edges import MeasurementError, checked_series

FIT_PERIODS = 10


def removal_per_period(errors, periods=FIT_PERIODS):
    """Fraction of a start's error removed each period, fitted over its first periods.

    errors holds vref less vctrl at the start and after each period, read at the
    same phase. The level the error settles to is not known here, so the fit
    takes the steps between samples, which shrink by the same ratio each period
    whatever that level.
    """
    errors = checked_series(errors, "errors", minimum=periods + 1)
    if periods < 2:
        raise MeasurementError(f"a fit needs at least 2 periods, got {periods}")
    errors = errors[:periods + 1]
    if errors[0] == 0:
        raise MeasurementError("the start has no error to remove")
    steps = np.diff(errors)
    # Every step must take the error back towards vctrl.
    wrong = np.sign(steps) != -np.sign(errors[0])
    if np.any(wrong):
        raise MeasurementError(f"period {int(np.argmax(wrong)) + 1} moves the error away from vctrl "
                               f"or leaves it still")
    slope = np.polyfit(np.arange(periods), np.log(np.abs(steps)), 1)[0]
    kept = float(np.exp(slope))
    if kept >= 1:
        raise MeasurementError(f"the error's steps grow by {kept:.3f} a period, so it does not decay")
    return 1 - kept


def slowest(rates):
    """The smallest rate of a {key: rate} table, with its key."""
    if not rates:
        raise MeasurementError("no rates to compare")
    key = min(rates, key=lambda name: rates[name])
    return key, rates[key]

"""The pump's nodes against vctrl at the release after a standby."""

import numpy as np

from impelo.edges import MeasurementError, check_increasing, checked_series


def at_release(time, vctrl, nodes, release, settled=None):
    """Each node less vctrl at the release, interpolated between the samples either side.

    settled gives a node's settled level less vctrl where that is not zero, and
    comes off its reading.
    """
    time = checked_series(time, "time")
    vctrl = checked_series(vctrl, "vctrl")
    check_increasing(time, "time")
    if time.size != vctrl.size:
        raise MeasurementError("time and vctrl differ in length")
    if not np.isfinite(release) or not time[0] < release <= time[-1]:
        raise MeasurementError("the release lies outside the record")
    if not nodes:
        raise MeasurementError("no node to read")
    settled = dict(settled or {})
    unknown = set(settled) - set(nodes)
    if unknown:
        raise MeasurementError(f"no record of {', '.join(sorted(unknown))}")
    found = {}
    for name, wave in nodes.items():
        wave = checked_series(wave, name)
        if wave.size != time.size:
            raise MeasurementError(f"{name} and time differ in length")
        level = settled.get(name, 0.0)
        if not np.isfinite(level):
            raise MeasurementError(f"the settled level of {name} is not finite")
        found[name] = float(np.interp(release, time, wave - vctrl)) - level
    return found


def worst(values):
    """The key and value of largest magnitude, with its sign; a tie goes to the first."""
    if not values:
        raise MeasurementError("no value to pick from")
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{key} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, float(values[key])

"""Up/down current mismatch of the pump over the control range."""

from dataclasses import dataclass

import numpy as np

LOW = 0.45
HIGH = 1.3
# A sweep point counts as inside the range within this much of its ends (V).
EDGE = 1e-6


class MismatchError(ValueError):
    """Sweep data that cannot give a mismatch figure."""


@dataclass
class Mismatch:
    worst_pct: float
    at_vctrl: float


def _array(name, values):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MismatchError(f"{name} is not numeric") from error
    if data.ndim == 0:
        data = data.reshape(1)
    if data.ndim != 1 or data.size == 0:
        raise MismatchError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(data)):
        raise MismatchError(f"{name} holds a value that is not finite")
    return data


def worst_mismatch(vctrl, iup, idn, icp, low=LOW, high=HIGH):
    """Largest |Iup - Idn| as a percentage of Icp over low to high, and where it falls.

    Iup and Idn are magnitudes (both positive). Icp is one value or one a point.
    """
    vctrl = _array("vctrl", vctrl)
    iup = _array("iup", iup)
    idn = _array("idn", idn)
    icp = _array("icp", icp)
    if icp.size == 1:
        icp = np.full(vctrl.size, icp[0])
    for name, data in (("iup", iup), ("idn", idn), ("icp", icp)):
        if data.size != vctrl.size:
            raise MismatchError(f"{name} has {data.size} points, vctrl has {vctrl.size}")
        # A sign slip (a raw sink current) must not pass as a large mismatch.
        if np.any(data <= 0):
            raise MismatchError(f"{name} must be positive everywhere")
    if low >= high:
        raise MismatchError("the range is empty")
    inside = (vctrl >= low - EDGE) & (vctrl <= high + EDGE)
    if vctrl.min() > low + EDGE or vctrl.max() < high - EDGE:
        raise MismatchError(f"the sweep {vctrl.min():.3f} to {vctrl.max():.3f} V does not cover "
                            f"{low} to {high} V")
    share = 100.0 * np.abs(iup - idn) / icp
    share = np.where(inside, share, -1.0)
    worst = int(np.argmax(share))
    return Mismatch(worst_pct=float(share[worst]), at_vctrl=float(vctrl[worst]))

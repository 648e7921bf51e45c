"""The pump's static phase error over the range, and op-amp A's offset, from the charge deck."""

import os
import sys

from benches import pump_charge
from benches.pump import DRIVERS, mismatch_sample, prepared, source_probes
from impelo import spice
from impelo.charge import worst


def charge_figures(corner, bias, probes, sample):
    """The charge deck's figures: the range's static phase error, and op-amp A's offset and the error it implies.

    A mismatch sample runs the deck at the middle alone, for op-amp A's offset.
    """
    points = pump_charge.offset_points() if sample else pump_charge.range_points()
    charges = pump_charge.run(corner, "pump_charge", points, bias, DRIVERS, probes)
    pairs = list(zip(charges, points))
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for point, (_, _, offset) in pairs:
            print(f"charge code {point.code} vctrl {point.vctrl:.3f} offset {offset * 1e3:+.0f} mV "
                  f"error {point.error * 1e12:+.2f} ps icp {point.icp * 1e6:.2f} uA "
                  f"vref less vctrl {point.vref_error * 1e3:+.3f} mV steer less vref {point.steer_error * 1e3:+.3f} mV",
                  file=sys.stderr)
    if not sample:
        bare = worst([point for point, (_, _, offset) in pairs if offset == 0])
        spice.figure("range_phase_error_ps", abs(bare.error) * 1e12, 2)
        spice.figure("range_phase_error_signed_ps", bare.error * 1e12, 2)
        spice.figure("range_phase_error_at_v", bare.vctrl)
        spice.figure("range_phase_error_code", bare.code, 0)
    # op-amp A's offset is steer less vref as the pump runs, at the middle and the loop's code, where
    # the sweep's steer, which carries no current with both switches on, read other values and signs
    per_volt = pump_charge.offset_sensitivity(pairs)
    middle = pump_charge.middle_point(pairs)
    spice.figure("middle_phase_error_ps", middle.error * 1e12, 2)
    spice.figure("offset_sensitivity_ps_per_mv", per_volt * 1e12 * 1e-3, 3)
    spice.figure("offset_mv", abs(middle.steer_error) * 1e3, 3)
    spice.figure("offset_signed_mv", middle.steer_error * 1e3, 3)
    spice.figure("offset_phase_error_ps", abs(middle.steer_error * per_volt) * 1e12, 2)


def main():
    # A bench of its own, so that a point that does not settle leaves the pump bench's rows standing.
    corner, bias = prepared(spice.Corner.from_env(), (("cp_scf", 9), ("bias", 6), ("pfd", 10)))
    probes = source_probes(corner.netlist.read_text())
    charge_figures(corner, bias, probes, mismatch_sample(corner))


if __name__ == "__main__":
    spice.bench(main, "pump_range")

"""The pump's static phase error over the range, and op-amp A's offset, from the charge deck."""

from benches.pump import charge_figures, mismatch_sample, prepared, source_probes
from impelo import spice


def main():
    # A bench of its own, so that a point that does not settle leaves the pump bench's rows standing.
    corner, bias = prepared(spice.Corner.from_env(), (("cp_scf", 9), ("bias", 6), ("pfd", 10)))
    probes = source_probes(corner.netlist.read_text())
    charge_figures(corner, bias, probes, mismatch_sample(corner))


if __name__ == "__main__":
    spice.bench(main, "pump_range")

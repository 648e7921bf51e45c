"""Lock-transient plot from the loop bench's waveforms at typical."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from impelo import edges  # noqa: E402
from impelo.spice import table  # noqa: E402


def main(run_folder, output):
    data = table(Path(run_folder) / "loop.dat", 10)
    time, ref, div, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    vdd = float(np.max(ref))
    ref_edges = edges.crossings(time, ref, vdd / 2)
    div_edges = edges.crossings(time, div, vdd / 2)
    errors = edges.phase_errors(ref_edges, div_edges[div_edges > ref_edges[0]])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, vctrl, linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    bottom.plot(errors.time * 1e6, errors.error * 1e12, ".", markersize=3)
    bottom.axhline(100, color="grey", linewidth=0.5)
    bottom.axhline(-100, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title("Transistor loop at tt, schematic: 1 ns phase error, then N from 16 to 17")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

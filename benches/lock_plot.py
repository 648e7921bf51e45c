"""Lock-transient plot from the loop bench's two runs at typical."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from impelo import edges  # noqa: E402
from impelo.spice import table  # noqa: E402

RUNS = (("phase", "1 ns phase error from the preset point"), ("divide", "N from 16 to 17"))


def main(run_folder, output):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5))
    for column, (name, title) in enumerate(RUNS):
        data = table(Path(run_folder) / name / f"{name}.dat", 10)
        time, ref, div, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        threshold = ref.max() / 2
        ref_edges = edges.crossings(time, ref, threshold)
        div_edges = edges.crossings(time, div, threshold)
        errors = edges.phase_errors(ref_edges, div_edges[div_edges > ref_edges[1]])

        top, bottom = axes[0, column], axes[1, column]
        top.plot(time * 1e6, vctrl, linewidth=0.5)
        top.set_title(title, fontsize=10)
        bottom.plot(errors.time * 1e6, errors.error * 1e12, ".", markersize=2)
        for level in (-100, 100):
            bottom.axhline(level, color="grey", linewidth=0.5)
        bottom.set_xlabel("time (us)")
    axes[0, 0].set_ylabel("vctrl (V)")
    axes[1, 0].set_ylabel("phase error (ps)")
    figure.suptitle("Transistor loop at tt, schematic (loop bench)", fontsize=11)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""Lock-transient plot from a lock bench run, titled with its corner (tt unless named)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.lock import VECTORS, release_errors  # noqa: E402
from impelo.spice import table  # noqa: E402


def main(run_folder, output, corner="tt"):
    data = table(Path(run_folder) / "lock.dat", 2 * len(VECTORS))
    time, ref, div, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    errors = release_errors(time, ref, div, ref.max() / 2)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, vctrl, linewidth=0.5)
    top.set_ylabel("vctrl (V)")
    bottom.plot(errors.time * 1e6, errors.error * 1e12, ".", markersize=3)
    for level in (-100, 100):
        bottom.axhline(level, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Whole transistor loop at {corner}, N = 16, 1 ns phase error, schematic (lock bench)",
                    fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])

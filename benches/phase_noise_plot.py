"""Output phase noise by source from a saved jitter estimate."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from impelo.jitter import BAND  # noqa: E402


def main(saved, output):
    data = json.loads(Path(saved).read_text())
    for key in ("run", "frequency", "spectra", "total_ps", "shares"):
        if key not in data:
            raise SystemExit(f"{saved} has no {key}")
    frequency = np.array(data["frequency"])
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for name, values in data["spectra"].items():
        axes.semilogx(frequency, values, linewidth=1,
                      label=f"{name.replace('_', ' ')} ({data['shares'][name]:.2f} ps)")
    total = 10 * np.log10(sum(10 ** (np.array(values) / 10) for values in data["spectra"].values()))
    axes.semilogx(frequency, total, color="black", linewidth=1.5,
                  label=f"total ({data['total_ps']:.2f} ps rms)")
    for edge in BAND:
        axes.axvline(edge, color="grey", linewidth=0.5)
    axes.set_ylim(max(-180, np.floor(total.min() / 10) * 10 - 20), np.ceil(total.max() / 10) * 10 + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated output phase noise, {data['run']}", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

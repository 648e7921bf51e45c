"""One jitter estimate at a kit corner, outside signoff, saved for the phase-noise plot."""

import argparse
from pathlib import Path

from impelo import jitter
from impelo.closedloop import preset_point
from impelo.model import ICP, KVCO, F_REF, Filter
from impelo.spice import CIRCUITS, BenchError, Corner, kit_header

# The same corners as signoff/impelo.limits.toml
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
}
# As drawn in circuits/lpf.spice, C2 with its estimated load on vctrl
FILTER = Filter(r=10.0e3, c1=40.1e-12, c2=1.6e-12)
CELLS = ("bias", "vco", "presc", "divctl", "clkbuf", "cp_core", "cp_amp", "cp_amp_a", "cp_scf")


def locked_point(corner, directory, loop):
    """Band, vctrl and Kvco where the ring runs at N f_ref.

    The preset search gives the band and a first vctrl from a coarse curve,
    and one step along the slope of two free runs corrects it.
    """
    target = loop.divide * loop.f_ref
    preset_corner = Corner(**{**corner.__dict__, "workdir": directory / "preset"})
    preset_corner.workdir.mkdir(parents=True, exist_ok=True)
    curve = preset_point(preset_corner, target)
    loop.band, loop.vctrl = curve.band, round(curve.vctrl_for(target), 4)
    kvco, frequency = jitter.ring_gain(corner, directory / "gain", loop)
    loop.vctrl = round(loop.vctrl + (target - frequency) / kvco, 4)
    loop.kvco, frequency = jitter.ring_gain(corner, directory / "gain", loop)
    return frequency


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("directory", type=Path)
    parser.add_argument("--divide", type=int, default=16)
    parser.add_argument("--latency", type=float, default=0.0)
    options = parser.parse_args()

    directory = options.directory.resolve()
    directory.mkdir(parents=True, exist_ok=True)
    process, res, cap, vdd, temp = CORNERS[options.corner]
    header = directory / "header.spice"
    # Same options as signoff's header, so the decks run as they would there.
    header.write_text(kit_header(process, res, cap, vdd, temp) + ".option seed=1 reltol=1e-4\n")
    cells = directory / "cells.spice"
    cells.write_text("".join(f".include {CIRCUITS / name}.spice\n" for name in CELLS))
    corner = Corner(options.corner, vdd, temp, header, cells, directory, "1")

    loop = jitter.Loop(filter=FILTER, icp=ICP, kvco=KVCO, divide=options.divide, f_ref=F_REF,
                       band=0, vctrl=0.0, latency=options.latency)
    try:
        # The loop runs with the ring's own gain, not the model's nominal one.
        frequency = locked_point(corner, directory, loop)
        print(f"band {loop.band} at {loop.vctrl:.4f} V runs at {frequency / 1e6:.1f} MHz, "
              f"kvco = {loop.kvco / 1e6:.1f} MHz/V, from two free runs")
        result = jitter.estimate(corner, directory, loop)
    except BenchError as error:
        raise SystemExit(f"jitter estimate failed: {error}")
    name = (f"jitter estimate at {options.corner}, N = {loop.divide}, band {loop.band}, "
            f"{loop.vctrl} V, schematic")
    result.save(directory / "estimate.json", name)
    print(f"total_ps = {result.total_ps:.3f}")
    for source, value in result.shares.items():
        print(f"{source}_ps = {value:.3f}")
    for node, (rms, mean) in result.isf.items():
        print(f"isf_{node} rms {rms:.4g} mean {mean:.4g} rad/C")
    for rail, gain in result.rail_gains.items():
        print(f"{rail}_gain = {gain / 1e6:.1f} MHz/V")
    print(f"ring_kvco = {result.ring_kvco / 1e6:.1f} MHz/V against the loop's {loop.kvco / 1e6:.1f}")
    print(f"free_running_1mhz_dbc = {result.free_running_1mhz_dbc:.1f}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    print(result.reference)


if __name__ == "__main__":
    main()

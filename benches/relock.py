"""Whole transistor relock after a long standby, beside the loop model from the same start, outside signoff."""

import argparse
import json
import re
import resource
from pathlib import Path

import numpy as np

from benches.jitter_estimate import CORNERS
from benches.lock import release_errors
from benches.model import edge_time
from impelo import edges, model
from impelo.closedloop import PERIOD, band_curve, pll_deck
from impelo.spice import ROOT, BenchError, Corner, run, table

WAKE_CYCLE = 2
# The sequencer drops stby, and later raises pfd_en and releases the dividers,
# this long after a reference edge.
CLOCK_TO_OUTPUT = model.CLOCK_TO_OUTPUT
CYCLES = 150
AFTER_MARGIN = 2
RELTOL = 1e-3
# The model bench's relock run, for its records
ACQUIRE_PERIODS = 400
LEVEL_SPAN = (-0.02, 0.0, 0.02)


def printed(log, name):
    """A figure that the model bench printed as name = value."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise BenchError(f"the model bench's log has no {name}")
    return float(found[-1])


def model_curve(parameters, band):
    found = [curve for curve in parameters["bands"] if curve["code"] == band]
    if len(found) != 1:
        raise BenchError(f"the model bench's parameters hold no single curve of band {band}")
    return found[0]


def model_relock(parameters, band, divide, start, first_error):
    """The loop model's relock from the transistor run's first divided edge, from the wake."""
    curve = model_curve(parameters, band)
    gain = model.TabulatedGain(tuple(curve["volts"]), tuple(curve["hertz"]))
    loop_filter = model.Filter(r=parameters["filter"]["r_ohm"], c1=parameters["filter"]["c1_f"],
                               c2=parameters["filter"]["c2_f"])
    pump = model.Pump(up=parameters["icp_up_a"], down=parameters["icp_down_a"], reset=parameters["reset_s"])
    droop = parameters["droop_v"]
    simulated = model.simulate(ACQUIRE_PERIODS, gain, divide, start, offset=first_error, loop_filter=loop_filter,
                               pump=pump, across=droop["vctrl"] - droop["c1"],
                               kicks=parameters["wake_charges_c"])
    found = edges.lock(simulated.error_time, simulated.phase_error)
    if found is None or not found.holds:
        raise BenchError("the model does not hold lock from the transistor run's start")
    return (model.CLAMP_WAIT + 1) * PERIOD + found.flag_time


def measure(corner, parameters, log):
    """The relock run from the model bench's slowest start, and the model from the same first edge."""
    # The model bench's slowest relock sets N, and the search's band at N is run.
    divide = int(printed(log, "relock_n"))
    band = parameters["search"][str(divide)]["code"]
    curve = model_curve(parameters, band)
    estimate = model.locked_vctrl(model.TabulatedGain(tuple(curve["volts"]), tuple(curve["hertz"])), divide)
    # The loop holds the level where the ring itself runs at N f_ref, which
    # the ramped curves put about 0.1% fast at tt, so the level is found
    # again on the held ring around the model's estimate.
    points = np.round(estimate + np.array(LEVEL_SPAN), 4)
    frequency = band_curve(corner, band, points)
    target = divide / PERIOD
    if not frequency[0] < target < frequency[-1]:
        raise BenchError(f"band {band} runs {frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz "
                         f"around {estimate:.4f} V, which misses {target / 1e6:.0f} MHz")
    locked = float(np.interp(target, frequency, points))
    droop = parameters["droop_v"]
    held = {node: locked + droop[node] for node in ("vctrl", "c1", "vref")}

    wake = edge_time(WAKE_CYCLE)
    release = edge_time(WAKE_CYCLE + model.CLAMP_WAIT)
    stop = release + (CYCLES + 0.5) * PERIOD
    first_check = release + 1.5 * PERIOD
    run(corner, "relock", pll_deck(corner, "relock", band, locked, release + CLOCK_TO_OUTPUT,
                                   release + CLOCK_TO_OUTPUT, stop, divide=divide, reltol=RELTOL,
                                   wake=wake + CLOCK_TO_OUTPUT, held=held,
                                   until_locked=(first_check, edges.LOCK_COUNT,
                                                 edges.LOCK_COUNT + AFTER_MARGIN)))
    data = table(corner.workdir / "relock.dat", 10)
    time, ref, div = data[:, 0], data[:, 1], data[:, 3]
    errors = release_errors(time, ref, div, corner.vdd / 2, div_release=release, ref_edge=release)
    found = edges.lock(errors.time, errors.error)
    if found is None or not found.holds:
        raise BenchError(f"the transistor loop does not hold lock by {(time[-1] - wake) * 1e6:.2f} us "
                         "after the wake")
    relock = found.flag_time - wake
    first_error = float(errors.error[0])
    modelled = model_relock(parameters, band, divide, estimate + droop["vctrl"], first_error)
    return divide, band, held, estimate, first_error, relock, modelled


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--model-run", type=Path,
                        help="the model bench's folder at the corner (default: signoff sim's)")
    parser.add_argument("--out", type=Path, help="folder for the run (default build/relock/CORNER)")
    options = parser.parse_args()

    folder = (options.model_run or ROOT / "build/signoff/impelo.sim.model/spec/model" / options.corner).resolve()
    directory = (options.out or ROOT / "build/relock" / options.corner).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "model_parameters.json", "command.log"):
        if not (folder / name).is_file():
            raise SystemExit(f"relock: {folder / name} is missing; run the model bench at {options.corner} first")
    _, _, _, vdd, temp = CORNERS[options.corner]
    corner = Corner(options.corner, vdd, temp, folder / "header.spice", folder / "cells.spice", directory, "1")
    parameters = json.loads((folder / "model_parameters.json").read_text())
    log = (folder / "command.log").read_text()

    try:
        figures = measure(corner, parameters, log)
    except (BenchError, edges.MeasurementError, ValueError) as error:
        raise SystemExit(f"relock at {options.corner}: {error}")
    divide, band, held, estimate, first_error, relock, modelled = figures
    droop = parameters["droop_v"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = [f"run = relock at {options.corner}, N = {divide}, band {band}, whole transistor loop, schematic",
             f"model_run = {folder}",
             f"divide = {divide}",
             f"band = {band}",
             f"vctrl_held_v = {held['vctrl']:.4f}",
             f"model_vctrl_held_v = {estimate + droop['vctrl']:.4f}",
             f"droop_mv = {droop['vctrl'] * 1e3:.2f}",
             f"first_error_ps = {first_error * 1e12:.1f}",
             f"relock_us = {relock * 1e6:.3f}",
             f"model_relock_us = {modelled * 1e6:.3f}",
             f"model_bench_relock_us = {printed(log, 'relock_us'):.3f}",
             f"difference_pct = {100 * (relock / modelled - 1):.1f}",
             f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}"]
    (directory / "relock.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

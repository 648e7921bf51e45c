"""The lock bench's deck run on for 6 us, outside signoff, for the settled phase error."""

import argparse
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from benches.crossings import SPICEINIT
from benches.lock import (DIV_RELEASE, DIVIDE, PFD_RELEASE, REF_EDGE, RELTOL, VECTORS, pump_and_filter,
                          release_errors, release_shift)
from benches.loop import QUIET
from impelo import edges
from impelo.closedloop import F_REF, PERIOD, pll_deck, preset_point
from impelo.spice import CIRCUITS, ROOT, BenchError, Corner, kit_header, run, table
from impelo.splitloop import balanced_phase_error, period_charges

# Run name: process, resistor and capacitor corner, supply, temperature and N. tt takes the lock
# bench's own header and cells; the two far corners reach the ends of the range at their N.
RUNS = {
    "tt": ("tt", "nom", "nom", 1.8, 27, DIVIDE),
    "sf_cold": ("sf", "nom", "nom", 1.71, -40, 18),
    "fs_hot": ("fs", "nom", "nom", 1.89, 125, 12),
}
CELLS = ("bias", "pfd", "cp_core", "cp_amp", "cp_amp_a", "cp_scf", "lpf", "vco", "presc", "divctl", "clkbuf")
# Simulated time after the release. At tt the whole loop took about 5 to 6
# CPU minutes a simulated microsecond.
LENGTH = 6e-6
# The 20-period mean and balance are also read at each of these times after the release.
READ_AT = (1e-6, 2e-6, 3e-6, 4e-6, 5e-6)


def window(errors, charges, icp, end):
    """Mean and balance of the 20 periods before the edge at index end."""
    count = edges.LOCK_COUNT
    mean = float(np.mean(errors.error[end - count:end]))
    balance = balanced_phase_error(errors.error[:end], charges[:end], icp, count, edges.LOCK_WINDOW)
    return mean, balance


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if not found:
        raise BenchError(f"the lock bench's log has no {name}")
    return float(found[-1])


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("git describe failed")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", choices=RUNS, default="tt")
    parser.add_argument("--lock-run", type=Path,
                        help="the lock bench's folder at tt (default: signoff sim's)")
    parser.add_argument("--out", type=Path, help="folder for the run (default build/lock_long/RUN)")
    options = parser.parse_args()

    name = options.run
    process, res, cap, vdd, temp, divide = RUNS[name]
    directory = (options.out or ROOT / "build/lock_long" / name).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    # ngspice takes signoff's settings from this folder's .spiceinit, HSPICE
    # compatibility and ten-digit output among them.
    init = directory / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    if name == "tt":
        folder = (options.lock_run or ROOT / "build/signoff/impelo.sim.lock/spec/lock/tt").resolve()
        for file in ("header.spice", "cells.spice", "command.log"):
            if not (folder / file).is_file():
                raise SystemExit(f"lock_long: {folder / file} is missing; run the lock bench at tt first")
        header, cells, log = folder / "header.spice", folder / "cells.spice", (folder / "command.log").read_text()
    else:
        folder, log = None, None
        header, cells = directory / "header.spice", directory / "cells.spice"
        # Same options as signoff's header, so the deck runs as it would there.
        header.write_text(kit_header(process, res, cap, vdd, temp) + ".option seed=1 reltol=1e-4\n")
        # The cells' text itself, as signoff writes it, since the split loop reads the subcircuits from it.
        cells.write_text("".join((CIRCUITS / f"{cell}.spice").read_text() for cell in CELLS))
    corner = Corner(name, vdd, temp, header, cells, directory, "1")
    revision = commit()

    try:
        curve = preset_point(corner, divide * F_REF, level_only=True)
        vctrl_start = curve.vctrl_for(divide * F_REF)
        icp, loop_filter = pump_and_filter(corner, vctrl_start)
        shift = release_shift(corner, curve.band, vctrl_start, divide)
        pfd_release = PFD_RELEASE + shift
        cycles = int(round(LENGTH / PERIOD))
        stop = REF_EDGE + shift + (cycles + 0.5) * PERIOD
        run(corner, "lock", pll_deck(corner, "lock", curve.band, vctrl_start, pfd_release, DIV_RELEASE, stop,
                                     divide=divide, save=VECTORS, reltol=RELTOL, reference_shift=shift))
        data = table(directory / "lock.dat", 2 * len(VECTORS))
        time, ref, div, vctrl, c1_top = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 11]
        errors = release_errors(time, ref, div, vdd / 2)
        found = edges.lock(errors.time, errors.error)
        if found is None or not found.holds:
            raise BenchError("the loop does not hold lock to the end of the run")
        charges = period_charges(time, vctrl, c1_top, errors.time - QUIET, loop_filter)
        readings = []
        for after in READ_AT:
            end = int(np.searchsorted(errors.time, pfd_release + after))
            readings.append((after, *window(errors, charges, icp, end)))
        readings.append(((errors.time[-1] - pfd_release), *window(errors, charges, icp, errors.error.size - 1)))
    except (BenchError, edges.MeasurementError, ValueError) as error:
        raise SystemExit(f"lock_long: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, mean, balance = readings[-1]
    lines = [f"run = the lock bench's deck at {process}, {vdd} V and {temp} C with N = {divide} for "
             f"{LENGTH * 1e6:.0f} us, whole transistor loop, schematic",
             f"commit = {revision}",
             f"band = {curve.band}",
             f"vctrl_preset_v = {vctrl_start:.3f}",
             f"icp_ua = {icp * 1e6:.3f}",
             f"lock_us = {(found.flag_time - pfd_release) * 1e6:.3f}"]
    if log is not None:
        lines += [f"lock_run = {folder}",
                  f"lock_bench_tracking_error_ps = {printed(log, 'tracking_error_ps'):.1f}",
                  f"lock_bench_tracking_balance_ps = {printed(log, 'tracking_balance_ps'):.1f}"]
    lines += [f"mean_at_{after * 1e6:.2f}_us_ps = {m * 1e12:.2f}\nbalance_at_{after * 1e6:.2f}_us_ps = {b * 1e12:.2f}"
              for after, m, b in readings[:-1]]
    lines += [f"settled_mean_ps = {mean * 1e12:.2f}",
              f"settled_balance_ps = {balance * 1e12:.2f}",
              f"settled_agreement_ps = {abs(mean - balance) * 1e12:.2f}",
              f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}"]
    (directory / "lock_long.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

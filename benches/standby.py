"""Standby bench: steer and vref against vctrl at the release after 100 us of standby."""

import sys
from dataclasses import replace

from benches.loop import split_loop
from benches.pump_charge import op_amp_a_offset
from benches.model import (PUMP_NODES, WakeTimes, edge_time, filter_nodes, measured_droop, measured_filter,
                           wake_deck, wake_waves)
from impelo import model
from impelo.edges import MeasurementError
from impelo.spice import CIRCUITS, BenchError, Corner, bench, figure, run
from impelo.standby import at_release, worst

# Op-amp A's standby state and the filter's leakage both follow the held level.
LEVELS = (0.45, 0.875, 1.3)
# Op-amp A's input offset forced both ways, at tt alone
OFFSETS = {"plus5": 5e-3, "minus5": -5e-3}
OFFSET_CORNERS = ("tt",)
# The filter only shares the leakage between vctrl and C1, so one fit serves every level. It is
# taken at 0.45 V, where the sampling switch's NMOS half conducts best: at 0.875 V and ss, 1.71 V,
# -40 C the fit with ref low missed its 5% residual by 5.5%, since the 190 fF sampling capacitor
# then hangs on vctrl through the switch's resistance, which the fit's R, C1 and C2 leave out.
FILTER_LEVEL = 0.45
# The record ends half a period after the release edge, as nothing later is read.
AFTER_CYCLES = 0
# At reltol 1e-3 and 100 ps the release figures moved by 0.35 mV against a 10 ps run
# (wake from 0.45 V at tt and -40 C, schematic at b9272a3). At reltol 1e-4 every step
# from 10 ps to 2 ns agreed within 0.04 mV, and 500 ps within 0.005 mV of 50 ps at 1.3 V
# at both ends of tt at b2b8605, so we take 500 ps, which costs about what the looser run did.
RELTOL = 1e-4
MAX_STEP = 500e-12


def offset_pump(text, offset):
    """cp.spice with a source in series with op-amp A's vref input, adding offset to that input."""
    return op_amp_a_offset(text, f"dc {offset:.4e}", "voffset_a", "vref_offset_a")


def level_name(level):
    return f"{round(level * 1000):d}"


def droop_at(corner, loop_text, vctrl_net, c1_net, level, loop_filter):
    """The held nodes' levels after 100 us of standby from the level."""
    droop, _, _ = measured_droop(corner, loop_text, vctrl_net, c1_net, level, loop_filter)
    figure(f"droop_{level_name(level)}_mv", droop.vctrl * 1e3, 2)
    figure(f"droop_vref_{level_name(level)}_mv", droop.vref * 1e3, 2)
    return {"vctrl": level + droop.vctrl, "c1": level + droop.c1, "vref": level + droop.vref}


def wake_from(corner, loop_text, vctrl_net, c1_net, start, above, offset):
    """steer and vref less vctrl at the release, steer against the level the forced offset gives it."""
    if "steer" not in PUMP_NODES:
        raise BenchError("the wake run does not record steer")
    times = WakeTimes(after=AFTER_CYCLES)
    run(corner, "wake", wake_deck(corner, loop_text, vctrl_net, c1_net, start, times, above=above,
                                  reltol=RELTOL, max_step=MAX_STEP))
    time, waves = wake_waves(corner)
    release = edge_time(times.release) + model.CLOCK_TO_OUTPUT
    try:
        return at_release(time, waves["vctrl"], {"steer": waves["steer"], "vref": waves["vref"]}, release,
                          settled={"steer": offset})
    except MeasurementError as error:
        raise BenchError(f"wake in {corner.workdir.name}: {error}") from error


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text()
    loop_text = split_loop(netlist)
    vctrl_net, c1_net = filter_nodes(netlist)

    def folder(name):
        inside = replace(corner, workdir=corner.workdir / name)
        inside.workdir.mkdir(exist_ok=True)
        return inside

    loop_filter = measured_filter(folder("filter"), loop_text, FILTER_LEVEL, vctrl_net, c1_net)

    # Each offset wakes from the same drooped levels. With the offset forced in the
    # leakage run too, the droops moved by at most 0.001 mV (tt at both temperature
    # ends, schematic at b2b8605).
    starts = {level: droop_at(folder(level_name(level)), loop_text, vctrl_net, c1_net, level, loop_filter)
              for level in LEVELS}
    cases = [("", 0.0)]
    if corner.name in OFFSET_CORNERS:
        cases += list(OFFSETS.items())
    results = {}
    for tag, offset in cases:
        for level in LEVELS:
            name = level_name(level) + (f"_{tag}" if tag else "")
            inside = folder(name)
            above = ("cp.spice",)
            if tag:
                # The rewritten copy stands in for circuits/cp.spice, by its full path.
                pump = inside.workdir / "cp_offset.spice"
                pump.write_text(offset_pump((CIRCUITS / "cp.spice").read_text(), offset))
                above = (pump,)
            results[name] = wake_from(inside, loop_text, vctrl_net, c1_net, starts[level], above, offset)
            for node in ("steer", "vref"):
                figure(f"{node}_release_{name}_mv", results[name][node] * 1e3, 2)

    for node in ("steer", "vref"):
        try:
            case, value = worst({name: found[node] for name, found in results.items()})
        except MeasurementError as error:
            raise BenchError(f"{node}: {error}") from error
        print(f"{node} worst at {case}: {value * 1e3:+.2f} mV", file=sys.stderr)
        figure(f"{node}_release_mv", abs(value) * 1e3, 2)


if __name__ == "__main__":
    bench(main, "standby", own=True)

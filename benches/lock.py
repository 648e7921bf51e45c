"""Whole transistor loop at typical, released as the sequencer will, until it locks."""

import numpy as np

from impelo import edges
from impelo.closedloop import F_REF, PERIOD, REF_DELAY, pll_deck, preset_point
from impelo.spice import bench, BenchError, Corner, figure, run, table

DIVIDE = 16
PHASE_ERROR = 1e-9
# The first divided edge comes one reference period and this long after
# div_rst falls. The ring's phase at the release moves it by up to one
# oscillator period, so the bench prints the error it really starts from.
DIVIDER_LATENCY = 1.75e-9
# The sequencer's flip-flop raises pfd_en this long after the reference edge.
CLOCK_TO_OUTPUT = 0.3e-9
RELEASE_CYCLE = 5
# Once lock_ok has held for the lock count the run goes on for three periods
# more than that, so the static phase error is read over the lock count of
# edges after the flag. It stops at this many cycles if it never locks. At tt
# it locked 48 cycles after the release.
CYCLES = 90
# At tt, reltol 1e-3 takes 28 CPU minutes for 1.73 us where 1e-4 takes 63, and
# the two runs end 2 ps apart in static phase error (-37 and -39 ps).
RELTOL = 1e-3

# pfd_en rises just after a reference edge, so the PFD first sees the next
# one; div_rst falls early enough that the divided edge lags it by 1 ns.
REF_EDGE = REF_DELAY + 50e-12 + RELEASE_CYCLE * PERIOD
PFD_RELEASE = REF_EDGE + CLOCK_TO_OUTPUT
DIV_RELEASE = REF_EDGE + PHASE_ERROR - DIVIDER_LATENCY


def release_errors(time, ref, div, threshold):
    """Phase error of every divided edge after the release against its nearest reference edge."""
    ref_edges = edges.crossings(time, ref, threshold)
    div_edges = edges.crossings(time, div, threshold)
    div_edges = div_edges[div_edges > DIV_RELEASE]
    if div_edges.size < edges.LOCK_COUNT + 1:
        raise BenchError(f"only {div_edges.size} divided edges after the release")
    # A run that ends before lock stops anywhere in a period, so its last
    # divided edge may come before a reference edge that was never recorded.
    # Drop such an edge.
    ref_edges = ref_edges[ref_edges > REF_EDGE + PERIOD / 2]
    div_edges = div_edges[div_edges < ref_edges[-1] + PERIOD / 2]
    return edges.phase_errors(ref_edges, div_edges)


def main():
    corner = Corner.from_env()
    curve = preset_point(corner, DIVIDE * F_REF)
    vctrl_start = curve.vctrl_for(DIVIDE * F_REF)
    figure("band", curve.band, 0)
    figure("vctrl_preset_v", vctrl_start)

    stop = REF_EDGE + (CYCLES + 0.5) * PERIOD
    # The checks, and so the stop, fall half a period from the reference edges.
    # A stop on a reference edge cut it off from a divided edge leading it.
    first_check = REF_EDGE + (edges.LOCK_COUNT + 0.5) * PERIOD
    run(corner, "lock", pll_deck(corner, "lock", curve.band, vctrl_start, PFD_RELEASE, DIV_RELEASE, stop,
                                 divide=DIVIDE, reltol=RELTOL, until_locked=(first_check, edges.LOCK_COUNT, edges.LOCK_COUNT + 3)))

    data = table(corner.workdir / "lock.dat", 10)
    time, ref, div, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    errors = release_errors(time, ref, div, corner.vdd / 2)
    figure("initial_error_ps", errors.error[0] * 1e12, 1)
    figure("stopped_us", (time[-1] - PFD_RELEASE) * 1e6)

    found = edges.lock(errors.time, errors.error)
    locked = found is not None and found.holds
    figure("locked", int(locked), 0)
    if found is not None:
        figure("lock_us", (found.flag_time - PFD_RELEASE) * 1e6)
    if locked:
        after = errors.error[errors.time > found.flag_time]
        if after.size < edges.LOCK_COUNT:
            raise BenchError(f"only {after.size} edges after the lock flag")
        static = edges.static_phase_error(after, edges.LOCK_COUNT)
        figure("phase_error_ps", static * 1e12, 1)
        figure("vctrl_locked_v", float(np.mean(vctrl[time >= errors.time[-edges.LOCK_COUNT]])))


if __name__ == "__main__":
    bench(main, "lock")

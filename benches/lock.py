"""Whole transistor loop at each corner, released as the sequencer will, until it locks."""

import numpy as np

from benches.loop import QUIET, filter_deck, pump_deck, read_filter, read_pump, split_loop
from impelo import edges
from impelo.closedloop import F_REF, PERIOD, REF_DELAY, pll_deck, preset_point
from impelo.spice import bench, BenchError, Corner, figure, run, run_together, table
from impelo.splitloop import balanced_phase_error, divider_latency, period_charges

DIVIDE = 16
PHASE_ERROR = 1e-9
# The run is the specified one only if its first error is this close to PHASE_ERROR.
START_TOLERANCE = 0.2e-9
# div_rst falls where the dividers' latency at tt would put the first divided
# edge 1 ns behind the reference edge. The corner's latency and the ring's
# phase when div_rst falls move that edge by up to an oscillator period, so a
# pre-run of the same deck finds it, and the main run moves the reference and
# pfd_en by the difference. The reference is free in phase, and before
# pfd_en rises it only clocks the pump's switched-capacitor filter. In the CI
# run of 8359990 the main runs started within 12 ps of the 1 ns aim.
DIVIDER_LATENCY = 1.75e-9
# The sequencer's flip-flop raises pfd_en this long after the reference edge.
CLOCK_TO_OUTPUT = 0.3e-9
RELEASE_CYCLE = 5
# The run checks the bench's own lock criterion at every edge pair. Once it
# holds it goes on for the lock count and AFTER_MARGIN more periods, so the
# tracking error is read over the lock count of edges after the flag. It stops
# at this many cycles if it never locks. At tt it locked 26 cycles after the
# release.
CYCLES = 90
AFTER_MARGIN = 2
# At tt, reltol 1e-3 takes 28 CPU minutes for 1.73 us where 1e-4 takes 63, and
# the two runs end 2 ps apart in tracking error (-37 and -39 ps).
RELTOL = 1e-3

# The lock run's vectors. C1's top and vctrl give each period's net charge.
VECTORS = ("v(ref)", "v(div)", "v(xpll.vctrl)", "v(lock_ok)", "i(vdd)", "v(xpll.c1_top)")

# pfd_en rises just after a reference edge, so the PFD first sees the next
# one; div_rst falls early enough that the divided edge lags it by about 1 ns
# before the reference is shifted.
REF_EDGE = REF_DELAY + 50e-12 + RELEASE_CYCLE * PERIOD
PFD_RELEASE = REF_EDGE + CLOCK_TO_OUTPUT
DIV_RELEASE = REF_EDGE + PHASE_ERROR - DIVIDER_LATENCY
# The pre-run stops a quarter period after the reference edge the PFD first sees.
PRE_RUN_STOP = REF_EDGE + 1.25 * PERIOD
# release_errors finds the first reference edge the PFD sees for any shift
# within a quarter period.
LARGEST_SHIFT = PERIOD / 4


def release_errors(time, ref, div, threshold, div_release=DIV_RELEASE, ref_edge=REF_EDGE):
    """Phase error of every divided edge after the release against its nearest reference edge.

    Divided edges count from div_release and reference edges from the one after ref_edge.
    """
    ref_edges = edges.crossings(time, ref, threshold)
    div_edges = edges.crossings(time, div, threshold)
    div_edges = div_edges[div_edges > div_release]
    if div_edges.size < edges.LOCK_COUNT + 1:
        raise BenchError(f"only {div_edges.size} divided edges after the release")
    # A run that ends before lock stops anywhere in a period, so its last
    # divided edge may come before a reference edge that was never recorded.
    # Drop such an edge.
    ref_edges = ref_edges[ref_edges > ref_edge + PERIOD / 2]
    div_edges = div_edges[div_edges < ref_edges[-1] + PERIOD / 2]
    return edges.phase_errors(ref_edges, div_edges)


def check_start(error):
    """Refuse a run whose first phase error is not the specified one."""
    if not abs(error - PHASE_ERROR) <= START_TOLERANCE:
        raise BenchError(f"the first phase error is {error * 1e12:.0f} ps, outside "
                         f"{PHASE_ERROR * 1e12:.0f} +- {START_TOLERANCE * 1e12:.0f} ps")


def release_shift(corner, band, vctrl_start, divide=DIVIDE):
    """Pre-run of the lock deck up to its first divided edge, and the reference shift it asks for."""
    vectors = ("v(ref)", "v(div)", "v(xpll.vco_out)")
    run(corner, "release", pll_deck(corner, "release", band, vctrl_start, PFD_RELEASE, DIV_RELEASE, PRE_RUN_STOP,
                                    divide=divide, save=vectors, reltol=RELTOL))
    data = table(corner.workdir / "release.dat", 2 * len(vectors))
    time, ref, div, oscillator = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    threshold = corner.vdd / 2
    try:
        div_edges = edges.crossings(time, div, threshold)
        timing = edges.release_timing(edges.crossings(time, ref, threshold), div_edges, DIV_RELEASE, PHASE_ERROR)
        latency, period = divider_latency(DIV_RELEASE, edges.crossings(time, oscillator, threshold), div_edges,
                                          divide)
    except edges.MeasurementError as error:
        raise BenchError(f"release pre-run: {error}") from error
    figure("divider_latency_ns", latency * 1e9)
    figure("oscillator_preset_mhz", 1e-6 / period, 2)
    figure("release_error_ps", timing.error * 1e12, 1)
    figure("reference_shift_ps", timing.shift * 1e12, 1)
    if abs(timing.shift) > LARGEST_SHIFT:
        raise BenchError(f"the reference would move by {timing.shift * 1e9:.2f} ns, more than a quarter period")
    return timing.shift


def pump_and_filter(corner, vctrl_start):
    """Icp and the filter at the preset level, measured as the loop bench measures them."""
    loop_text = split_loop(corner.netlist.read_text())
    (pump_folder,) = run_together(corner, [("pump", pump_deck(corner, loop_text, [vctrl_start]))])
    (filter_folder,) = run_together(corner, [("filter", filter_deck(corner, loop_text, vctrl_start))])
    pump = read_pump(pump_folder, 1)
    return (pump.up + pump.down) / 2, read_filter(filter_folder)


def tracking_figures(time, vctrl, c1_top, errors, flag_time, icp, loop_filter):
    """Mean error and balance of the 20 edges after the lock flag that end one edge before the last.

    The last edge's period ends after the run, so it has no charge, and both
    figures leave it out.
    """
    if np.count_nonzero(errors.time > flag_time) < edges.LOCK_COUNT + 1:
        raise BenchError(f"only {np.count_nonzero(errors.time > flag_time)} edges after the lock flag")
    charges = period_charges(time, vctrl, c1_top, errors.time - QUIET, loop_filter)
    tracking = float(np.mean(errors.error[-edges.LOCK_COUNT - 1:-1]))
    balance = balanced_phase_error(errors.error[:-1], charges, icp, edges.LOCK_COUNT, edges.LOCK_WINDOW)
    return tracking, balance


def main():
    corner = Corner.from_env()
    curve = preset_point(corner, DIVIDE * F_REF, level_only=True)
    vctrl_start = curve.vctrl_for(DIVIDE * F_REF)
    figure("band", curve.band, 0)
    figure("vctrl_preset_v", vctrl_start)

    icp, loop_filter = pump_and_filter(corner, vctrl_start)
    shift = release_shift(corner, curve.band, vctrl_start)
    pfd_release = PFD_RELEASE + shift
    stop = REF_EDGE + shift + (CYCLES + 0.5) * PERIOD
    # The checks, and so the stop, fall half a period from the reference edges.
    # A stop on a reference edge cut it off from a divided edge leading it.
    first_check = REF_EDGE + shift + 1.5 * PERIOD
    run(corner, "lock", pll_deck(corner, "lock", curve.band, vctrl_start, pfd_release, DIV_RELEASE, stop,
                                 divide=DIVIDE, save=VECTORS, reltol=RELTOL, reference_shift=shift,
                                 until_locked=(first_check, edges.LOCK_COUNT, edges.LOCK_COUNT + AFTER_MARGIN)))

    data = table(corner.workdir / "lock.dat", 2 * len(VECTORS))
    time, ref, div, vctrl, c1_top = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 11]
    errors = release_errors(time, ref, div, corner.vdd / 2)
    figure("initial_error_ps", errors.error[0] * 1e12, 1)
    check_start(errors.error[0])
    figure("stopped_us", (time[-1] - pfd_release) * 1e6)

    found = edges.lock(errors.time, errors.error)
    locked = found is not None and found.holds
    figure("locked", int(locked), 0)
    if found is not None:
        figure("lock_us", (found.flag_time - pfd_release) * 1e6)
    if locked:
        # The filter zero's slow tail still moves the error over these edges,
        # so their mean is a tracking figure and their balance is not settled
        # either. The loop bench reads the static phase error where the two
        # agree.
        tracking, balance = tracking_figures(time, vctrl, c1_top, errors, found.flag_time, icp, loop_filter)
        figure("tracking_error_ps", tracking * 1e12, 1)
        figure("tracking_balance_ps", balance * 1e12, 1)
        figure("vctrl_locked_v", float(np.mean(vctrl[time >= errors.time[-edges.LOCK_COUNT]])))


if __name__ == "__main__":
    bench(main, "lock")

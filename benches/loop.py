"""Transistor loop from a preset point: a 1 ns phase error, then N from 16 to 17."""

import resource
import sys

import numpy as np

from impelo import edges, spur
from impelo.closedloop import (F_REF, FIXTURE, PERIOD, REF_DELAY, bits, level, preset_point,
                               reference, steps)
from impelo.spice import BenchError, Corner, deck, figure, run, table

N_START = 16
N_STEP = 17
ICP_CODE = 1
LOCKED_CYCLES = 20
PHASE_ERROR = 1e-9
# The first divided edge comes about one oscillator cycle and a gate delay
# after N cycles from the release of div_rst.
DIVIDER_LATENCY = 1.5e-9

# Releases and the divide change fall on reference cycles counted from REF_DELAY.
RELEASE_CYCLE = 5
STEP_CYCLE = RELEASE_CYCLE + 70
STOP_CYCLE = STEP_CYCLE + 100


def loop_deck(corner, band, vctrl_start, release, step, stop):
    vdd = corner.vdd
    s_start, s_step = N_START - 12, N_STEP - 12
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{reference(vdd)}{steps("stby", [2e-9], [1, 0], vdd)}
{steps("pfd_en", [release], [0, 1], vdd)}
{steps("div_rst", [release], [1, 0], vdd)}
{level("preset", 0, vdd)}
"""
    for bit, (before, after) in enumerate(zip(bits(s_start, 3), bits(s_step, 3))):
        body += steps(f"s{bit}", [step], [before, after], vdd)
    for bit, value in enumerate(bits(band, 3)):
        body += level(f"band{bit}", value, vdd)
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += level(f"icp{bit}", value, vdd)
    body += f"""
xpll vdd vss ref clk_adc div lock_ok s0 s1 s2 band0 band1 band2 icp0 icp1 stby pfd_en preset div_rst pll
xadc clk_adc vss bench_adc_load
.ic v(xpll.vctrl)={vctrl_start:.4f} v(xpll.xlpf.c1_top)={vctrl_start:.4f} v(xpll.vref)={vctrl_start:.4f}
.save v(ref) v(div) v(xpll.vctrl) v(lock_ok) i(vdd)
.options method=trap
.control
set num_threads=1
option klu
tran 10p {stop:.4e} 0 25p
wrdata loop.dat v(ref) v(div) v(xpll.vctrl) v(lock_ok) i(vdd)
.endc
"""
    return deck(corner, "closed loop from a preset point", body, above=["cp.spice", "pll.spice"])


def main():
    corner = Corner.from_env()

    curve = preset_point(corner, N_START * F_REF)
    band = curve.band
    vctrl_start = curve.vctrl_for(N_START * F_REF)
    vctrl_final = curve.vctrl_for(N_STEP * F_REF)
    figure("band", band, 0)
    figure("vctrl_preset_v", vctrl_start)
    figure("vctrl_expected_v", vctrl_final)
    kvco = curve.gain_at(vctrl_final)
    figure("kvco_mhz_per_v", kvco / 1e6, 1)

    # Releasing the divider this much after a reference edge makes the first
    # divided edge lag the next reference edge by about PHASE_ERROR.
    ref_edge = REF_DELAY + 50e-12
    release = ref_edge + RELEASE_CYCLE * PERIOD + PHASE_ERROR - DIVIDER_LATENCY
    step = ref_edge + STEP_CYCLE * PERIOD + 0.5e-9
    stop = ref_edge + STOP_CYCLE * PERIOD + 0.5e-9
    run(corner, "loop", loop_deck(corner, band, vctrl_start, release, step, stop))
    data = table(corner.workdir / "loop.dat", 10)
    time, ref, div, vctrl, lock_ok = (data[:, i] for i in (0, 1, 3, 5, 7))
    supply = data[:, 9]

    ref_edges = edges.crossings(time, ref, corner.vdd / 2)
    div_edges = edges.crossings(time, div, corner.vdd / 2)
    div_edges = div_edges[div_edges > release]
    if div_edges.size < 2 * LOCKED_CYCLES:
        raise BenchError(f"only {div_edges.size} divided edges after release")
    errors = edges.phase_errors(ref_edges[ref_edges > release - PERIOD], div_edges)
    figure("initial_error_ps", errors.error[0] * 1e12, 1)

    before = errors.time < step
    after = ~before
    first = edges.lock(errors.time[before], errors.error[before])
    second = edges.lock(errors.time[after], errors.error[after])
    tail = errors.error[-LOCKED_CYCLES:]
    holds = second is not None and second.holds and np.all(np.abs(tail) <= edges.LOCK_WINDOW)
    locked = first is not None and holds
    figure("locked", int(locked), 0)
    if first is not None:
        figure("lock_us", (first.flag_time - release) * 1e6)
    if second is not None:
        figure("relock_after_step_us", (second.flag_time - step) * 1e6)

    # Phase step: the phase error per period from its preset value
    try:
        phase = edges.step_response(errors.time[before], errors.error[before], errors.time[0],
                                    initial=errors.error[0])
        figure("phase_step_settle_us", phase.settling_time * 1e6)
        figure("phase_step_overshoot_pct", phase.overshoot * 100, 1)
    except edges.MeasurementError as error:
        print(f"phase step not measured: {error}", file=sys.stderr)

    # Divide step: the oscillator frequency per divided period
    periods = np.diff(div_edges)
    counts = np.where(div_edges[1:] <= step, N_START, N_STEP)
    try:
        divide = edges.step_response(div_edges[1:], counts / periods, step)
        figure("divide_step_settle_us", divide.settling_time * 1e6)
        figure("divide_step_overshoot_pct", divide.overshoot * 100, 1)
    except edges.MeasurementError as error:
        print(f"divide step not measured: {error}", file=sys.stderr)

    if locked:
        static = edges.static_phase_error(errors.error, LOCKED_CYCLES)
        figure("phase_error_ps", abs(static) * 1e12, 2)
        figure("phase_error_signed_ps", static * 1e12, 2)
        window = time >= ref_edges[-LOCKED_CYCLES - 1]
        tone = spur.reference_spur(time[window], vctrl[window], F_REF, kvco)
        figure("spur_dbc", tone.reference_dbc, 1)
        figure("vctrl_locked_v", float(np.mean(vctrl[window])))
        figure("loop_power_mw", -float(np.mean(supply[window])) * corner.vdd * 1e3)
        figure("lock_ok_locked_v", float(np.min(lock_ok[time >= ref_edges[-10]])))

    figure("lock_ok_in_reset_v", float(np.max(lock_ok[(time > 20e-9) & (time < release)])))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime, 0)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Transistor loop from a preset point: a 1 ns phase error, and N from 16 to 17."""

import sys

import numpy as np

from impelo import edges, spur
from impelo.closedloop import (F_REF, FIXTURE, PERIOD, REF_DELAY, bits, level, preset_point,
                               reference, steps)
from impelo.spice import bench, BenchError, Corner, deck, figure, run_together, table

N_START = 16
N_STEP = 17
ICP_CODE = 1
LOCKED_CYCLES = 20
PHASE_ERROR = 1e-9
# The first divided edge comes about one oscillator cycle and a gate delay
# after N cycles from the release of div_rst.
DIVIDER_LATENCY = 1.5e-9

# Both runs release the loop on the same reference cycle, counted from REF_DELAY.
RELEASE_CYCLE = 5
PHASE_STOP_CYCLE = RELEASE_CYCLE + 70
STEP_CYCLE = RELEASE_CYCLE + 5
DIVIDE_STOP_CYCLE = STEP_CYCLE + 100


def loop_deck(corner, band, vctrl_start, release, step, stop, name):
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
wrdata {name}.dat v(ref) v(div) v(xpll.vctrl) v(lock_ok) i(vdd)
.endc
"""
    return deck(corner, f"closed loop from a preset point, {name} run", body,
                above=["cp.spice", "pll.spice"])


class Record:
    """Waveforms of one loop run and the phase error of each divided edge."""

    def __init__(self, corner, folder, name, release):
        data = table(folder / f"{name}.dat", 10)
        self.time, self.ref, div, self.vctrl, self.lock_ok = (data[:, i] for i in (0, 1, 3, 5, 7))
        self.supply = data[:, 9]
        self.ref_edges = edges.crossings(self.time, self.ref, corner.vdd / 2)
        div_edges = edges.crossings(self.time, div, corner.vdd / 2)
        self.div_edges = div_edges[div_edges > release]
        if self.div_edges.size < 2 * LOCKED_CYCLES:
            raise BenchError(f"{name} run gave only {self.div_edges.size} divided edges after release")
        self.errors = edges.phase_errors(self.ref_edges[self.ref_edges > release - PERIOD],
                                         self.div_edges)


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

    # The phase run releases the divider so that its first edge lags the next
    # reference edge by about PHASE_ERROR. The divide run starts in phase at
    # N = 16 and changes N five cycles later. The two run at once to halve the
    # bench's time, each on one thread.
    ref_edge = REF_DELAY + 50e-12
    phase_release = ref_edge + RELEASE_CYCLE * PERIOD + PHASE_ERROR - DIVIDER_LATENCY
    divide_release = ref_edge + RELEASE_CYCLE * PERIOD - DIVIDER_LATENCY
    step = ref_edge + STEP_CYCLE * PERIOD + 0.5e-9
    phase_stop = ref_edge + PHASE_STOP_CYCLE * PERIOD + 0.5e-9
    divide_stop = ref_edge + DIVIDE_STOP_CYCLE * PERIOD + 0.5e-9
    phase_folder, divide_folder = run_together(corner, [
        ("phase", loop_deck(corner, band, vctrl_start, phase_release, phase_stop, phase_stop, "phase")),
        ("divide", loop_deck(corner, band, vctrl_start, divide_release, step, divide_stop, "divide")),
    ])
    phase = Record(corner, phase_folder, "phase", phase_release)
    divide = Record(corner, divide_folder, "divide", divide_release)

    # Lock from the preset point with the phase error
    figure("initial_error_ps", phase.errors.error[0] * 1e12, 1)
    first = edges.lock(phase.errors.time, phase.errors.error)
    if first is not None:
        figure("lock_us", (first.flag_time - phase_release) * 1e6)

    # Relock after the divide change, then the locked cycles
    after = divide.errors.time >= step
    second = edges.lock(divide.errors.time[after], divide.errors.error[after])
    if second is not None:
        figure("relock_after_step_us", (second.flag_time - step) * 1e6)
    tail = divide.errors.error[-LOCKED_CYCLES:]
    holds = second is not None and second.holds and np.all(np.abs(tail) <= edges.LOCK_WINDOW)
    locked = first is not None and first.holds and holds
    figure("locked", int(locked), 0)

    # Phase step: the phase error per period from its preset value
    try:
        response = edges.step_response(phase.errors.time, phase.errors.error, phase.errors.time[0],
                                       initial=phase.errors.error[0])
        figure("phase_step_settle_us", response.settling_time * 1e6)
        figure("phase_step_overshoot_pct", response.overshoot * 100, 1)
    except edges.MeasurementError as error:
        print(f"phase step not measured: {error}", file=sys.stderr)

    # Divide step: the oscillator frequency per divided period
    periods = np.diff(divide.div_edges)
    counts = np.where(divide.div_edges[1:] <= step, N_START, N_STEP)
    try:
        response = edges.step_response(divide.div_edges[1:], counts / periods, step)
        figure("divide_step_settle_us", response.settling_time * 1e6)
        figure("divide_step_overshoot_pct", response.overshoot * 100, 1)
    except edges.MeasurementError as error:
        print(f"divide step not measured: {error}", file=sys.stderr)

    if locked:
        static = edges.static_phase_error(divide.errors.error, LOCKED_CYCLES)
        figure("phase_error_ps", abs(static) * 1e12, 2)
        figure("phase_error_signed_ps", static * 1e12, 2)
        window = divide.time >= divide.ref_edges[-LOCKED_CYCLES - 1]
        tone = spur.reference_spur(divide.time[window], divide.vctrl[window], F_REF, kvco)
        figure("spur_dbc", tone.reference_dbc, 1)
        figure("vctrl_locked_v", float(np.mean(divide.vctrl[window])))
        figure("loop_power_mw", -float(np.mean(divide.supply[window])) * corner.vdd * 1e3)
        figure("lock_ok_locked_v", float(np.min(divide.lock_ok[divide.time >= divide.ref_edges[-10]])))

    in_reset = (phase.time > 20e-9) & (phase.time < phase_release)
    figure("lock_ok_in_reset_v", float(np.max(phase.lock_ok[in_reset])))


if __name__ == "__main__":
    bench(main, "loop")

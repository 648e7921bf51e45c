"""Preset of vctrl, C1 and vref and the start of icp_ref from power-up to the first band trial, and C1's hold in standby."""

import argparse
import re

from impelo.closedloop import FIXTURE, PERIOD, REF_DELAY, bits, level, steps
from impelo.edges import MeasurementError
from impelo.preset import error_at, mean_between, preset_level, settling_time, worst
from impelo.spice import bench, BenchError, Corner, deck, figure, measures, run, table
from loop import split_loop

ICP_CODE = 1
# The supply rises in this time from t = 0 and reset ends with it. The sequencer
# waits 50 reference cycles for the bias, then holds preset for 25, and the first
# band trial starts. With a band override that is also the earliest release.
RAMP = 10e-6
BIAS_WAIT = 50 * PERIOD
PRESET_TIME = 25 * PERIOD
# The preset level is vmid's mean over the run's last 0.1 us, after the trial starts.
AFTER_TRIAL = 0.1e-6
SETTLED = 0.1e-6
LIMIT = 10e-3
MAXIMUM_STEP = 5e-9
NODES = ("vctrl", "c1_top", "vref", "vmid")
CURRENTS = ("vicp_sense",)

# Standby hold, C1 at both ends of the control range
HOLD = 100e-6
HOLD_LEVELS = (0.45, 1.3)


class Timing:
    """Times of the power-up run for one supply ramp."""

    def __init__(self, ramp):
        if not ramp > 0:
            raise BenchError(f"a supply ramp of {ramp:.3e} s is not a ramp")
        self.ramp = ramp
        self.preset_start = ramp + BIAS_WAIT
        self.trial = self.preset_start + PRESET_TIME
        self.stop = self.trial + AFTER_TRIAL


def sensed(loop_text):
    """The loop with a 0 V source between the bias's icp_ref output and the pump, to read the current."""
    pattern = re.compile(r"^(xbias\s+vdd\s+vss\s+)icp_ref(\s)", re.M | re.I)
    text, count = pattern.subn(r"\1icp_ref_bias\2", loop_text)
    if count != 1:
        raise BenchError(f"the split loop holds {count} bias instances with an icp_ref port, expected one")
    return text + "vicp_sense icp_ref icp_ref_bias 0\n"


def controls(vdd, preset):
    """The sequencer's inputs to the loop, preset given as its source line."""
    body = f"""
{level("stby", 0, vdd)}{level("pfd_en", 0, vdd)}{level("div", 0, vdd)}
{preset}"""
    # Inputs that the sequencer holds high follow the supply, as its own gates would.
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += f"r{bit}icp vdd icp{bit} 1k\n" if value else level(f"icp{bit}", 0, vdd)
    return body


def power_up_deck(corner, loop_text, timing):
    """The split loop from every node at 0 V, the bias starting with the supply and preset after the bias wait."""
    vdd = corner.vdd
    # The reference starts at reset. Running it through a 10 us ramp as well took
    # 93 CPU s at tt against 27 s and moved no preset error by over 0.02 mV.
    body = FIXTURE + f"""
vdd vdd 0 pwl(0 0 {timing.ramp:.4e} {vdd})
vss vss 0 0
vref_src ref_src vss pulse(0 {vdd} {timing.ramp + REF_DELAY:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
xref_driver ref_src ref vdd vss bench_driver
""" + controls(vdd, steps("preset", [timing.preset_start], [0, 1], vdd))
    vectors = " ".join([f"v({node})" for node in NODES] + [f"i({source})" for source in CURRENTS])
    body += sensed(loop_text) + f"""
.save {vectors}
* At tt reltol 1e-3 takes half the time of 1e-4 and moves the errors by under 0.01 mV.
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 1n {timing.stop:.4e} 0 {MAXIMUM_STEP:.3e} uic
wrdata power_up.dat {vectors}
.endc
"""
    return deck(corner, "preset from power-up", body, above=["cp.spice"])


def settled_deck(corner, loop_text):
    """The same loop's operating point with every input at its level during preset, for icp_ref's settled value."""
    vdd = corner.vdd
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{level("ref", 0, vdd)}""" + controls(vdd, level("preset", 1, vdd))
    body += sensed(loop_text) + """
.control
set num_threads=1
op
let settled = vicp_sense#branch
echo "icp_settled = $&settled"
.endc
"""
    return deck(corner, "icp_ref settled", body, above=["cp.spice"])


def hold_deck(corner):
    """C1 and vctrl held in standby against vmid, one filter at each end of the range."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 {vdd}
vss vss 0 0
vref_clock ref 0 0
vstby stby 0 {vdd}
vpreset preset 0 0
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp_load iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xivco_load ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""
    conditions = []
    for k, value in enumerate(HOLD_LEVELS):
        body += (f"xscf{k} vdd vss ref stby preset vmid vctrl{k} c1_{k} vref{k} cp_scf\n"
                 f"xlpf{k} vctrl{k} c1_{k} vss lpf\n")
        conditions += [f"v(vctrl{k})={value}", f"v(c1_{k})={value}", f"v(vref{k})={value}"]
    vectors = " ".join(f"v(c1_{k})" for k in range(len(HOLD_LEVELS)))
    body += f"""
.ic {" ".join(conditions)}
.save {vectors}
.options method=trap
.control
set num_threads=1
tran 10n {HOLD:.4e} 0 1u
wrdata hold.dat {vectors}
.endc
"""
    return deck(corner, "C1 held in standby", body)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp", type=float, default=RAMP,
                        help=f"supply ramp in seconds, {RAMP:.0e} in signoff")
    return parser.parse_args()


def main():
    timing = Timing(arguments().ramp)
    corner = Corner.from_env()
    loop_text = split_loop(corner.netlist.read_text())
    settled = measures(run(corner, "settled", settled_deck(corner, loop_text)), ["icp_settled"])["icp_settled"]
    if not settled > 0:
        raise BenchError(f"icp_ref settles at {settled * 1e6:.2f} uA, so the bias has not started")
    run(corner, "power_up", power_up_deck(corner, loop_text, timing))
    names = NODES + CURRENTS
    data = table(corner.workdir / "power_up.dat", 2 * len(names))
    time = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    if time[-1] < timing.stop * 0.999:
        raise BenchError(f"the power-up run ended at {time[-1]:.3e} s")
    try:
        # icp_ref over the reference cycle that ends at the earliest release
        start = mean_between(time, waves["vicp_sense"], timing.trial - PERIOD, timing.trial, "icp_ref")
        figure("icp_ref_ua", settled * 1e6, 3)
        figure("icp_start_error_pct", abs(start / settled - 1) * 100, 3)
        preset, drift = preset_level(time, waves["vmid"], timing.stop - SETTLED)
        if not 0.3 * corner.vdd < preset < 0.7 * corner.vdd:
            raise BenchError(f"vmid settles at {preset:.3f} V, so the bias has not started")
        figure("preset_level_v", preset, 4)
        figure("vmid_drift_mv", drift * 1e3, 2)
        errors, settles = {}, []
        for node in ("vctrl", "c1", "vref"):
            wave = waves["c1_top" if node == "c1" else node]
            errors[node] = error_at(time, wave, preset, timing.trial, node) * 1e3
            figure(f"{node}_error_mv", errors[node], 2)
            settles.append(settling_time(time, wave, preset, LIMIT, timing.trial, node) - timing.preset_start)
        figure("error_mv", worst(errors)[1], 2)
        figure("settle_us", max(settles) * 1e6, 3)
    except MeasurementError as error:
        raise BenchError(str(error)) from error

    run(corner, "hold", hold_deck(corner))
    data = table(corner.workdir / "hold.dat", 2 * len(HOLD_LEVELS))
    drift = [float(data[-1, 2 * k + 1] - data[0, 2 * k + 1]) for k in range(len(HOLD_LEVELS))]
    if data[-1, 0] < HOLD * 0.999:
        raise BenchError(f"the hold run ended at {data[-1, 0]:.3e} s")
    for value, change in zip(HOLD_LEVELS, drift):
        figure(f"c1_hold_drift_{round(value * 100):03d}_mv", change * 1e3, 3)


if __name__ == "__main__":
    bench(main, "preset")

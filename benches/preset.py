"""Preset of vctrl, C1 and vref from power-up to the first band trial, and C1's hold in standby."""

import numpy as np

from impelo.closedloop import FIXTURE, PERIOD, REF_DELAY, bits, level, steps
from impelo.edges import MeasurementError
from impelo.preset import error_at, preset_level, settling_time, worst
from impelo.spice import bench, BenchError, Corner, deck, figure, run, table
from loop import split_loop

ICP_CODE = 1
# The supply rises in this time from t = 0. The sequencer waits 50 reference
# cycles for the bias, then holds preset for 25, and the first band trial starts.
RAMP = 100e-9
PRESET_START = 50 * PERIOD
TRIAL = PRESET_START + 25 * PERIOD
# The preset level is vmid's mean over the run's last 0.1 us, after the trial starts.
STOP = TRIAL + 0.1e-6
SETTLED = 0.1e-6
LIMIT = 10e-3
MAXIMUM_STEP = 5e-9
NODES = ("vctrl", "c1_top", "vref", "vmid")

# Standby hold, C1 at both ends of the control range
HOLD = 100e-6
HOLD_LEVELS = (0.45, 1.3)


def power_up_deck(corner, loop_text):
    """The split loop from every node at 0 V, the bias starting with the supply and preset after the bias wait."""
    vdd = corner.vdd
    # Inputs that the sequencer holds high follow the supply, as its own gates would.
    body = FIXTURE + f"""
vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})
vss vss 0 0
vref_src ref_src vss pulse(0 {vdd} {REF_DELAY:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
xref_driver ref_src ref vdd vss bench_driver
{level("stby", 0, vdd)}{level("pfd_en", 0, vdd)}{level("div", 0, vdd)}
{steps("preset", [PRESET_START], [0, 1], vdd)}"""
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += f"r{bit}icp vdd icp{bit} 1k\n" if value else level(f"icp{bit}", 0, vdd)
    vectors = " ".join(f"v({node})" for node in NODES)
    body += loop_text + f"""
.save {vectors}
* At tt reltol 1e-3 takes half the time of 1e-4 and moves the errors by under 0.01 mV.
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 1n {STOP:.4e} 0 {MAXIMUM_STEP:.3e} uic
wrdata power_up.dat {vectors}
.endc
"""
    return deck(corner, "preset from power-up", body, above=["cp.spice"])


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


def main():
    corner = Corner.from_env()
    run(corner, "power_up", power_up_deck(corner, split_loop(corner.netlist.read_text())))
    data = table(corner.workdir / "power_up.dat", 2 * len(NODES))
    time = data[:, 0]
    waves = {node: data[:, 2 * k + 1] for k, node in enumerate(NODES)}
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the power-up run ended at {time[-1]:.3e} s")
    try:
        preset, drift = preset_level(time, waves["vmid"], STOP - SETTLED)
        if not 0.3 * corner.vdd < preset < 0.7 * corner.vdd:
            raise BenchError(f"vmid settles at {preset:.3f} V, so the bias has not started")
        figure("preset_level_v", preset, 4)
        figure("vmid_drift_mv", drift * 1e3, 2)
        errors, settles = {}, []
        for node in ("vctrl", "c1", "vref"):
            wave = waves["c1_top" if node == "c1" else node]
            errors[node] = error_at(time, wave, preset, TRIAL, node) * 1e3
            figure(f"{node}_error_mv", errors[node], 2)
            settles.append(settling_time(time, wave, preset, LIMIT, TRIAL, node) - PRESET_START)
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

"""Model bench: short block runs at the corner give the loop model its parameters."""

import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from benches.loop import (FILTER_RESIDUAL, filter_deck, latency_deck, pump_deck, split_loop, subcircuit,
                          waveforms, without)
from impelo import edges, model
from impelo.closedloop import F_REF, FIXTURE, PERIOD, REF_DELAY, bits, level, steps
from impelo.jitter import Loop, measure_sources, shape
from impelo.parameters import NotSettledError, held_droop, ramp_curve, settling_time
from impelo.spice import CIRCUITS, bench, BenchError, Corner, deck, figure, measures, run, table
from impelo.splitloop import both_high_widths, divider_latency, fit_filter, period_charges
from impelo.edges import MeasurementError

DIVIDES = range(12, 19)
N_CENTRE = 16
ICP_CODE = 1

# Tuning curves, one ramp up and down a band
RAMP_LOW, RAMP_HIGH = 0.25, 1.50
# Band 0's ramp, 10% longer each code so every band counts about as many cycles.
# At 30 ns the slowest band still gives a cycle every 0.1 V of the ramp.
RAMP = 30e-9
RAMP_GROWTH = 1.1
RAMP_GAP = 2e-9
RAMP_START = 10e-9
# The curve is read every 50 mV, and every 10 mV within 0.1 V of either end,
# where a band locked near its floor has little gain. The ramp runs at half its
# rate there, so the slowest band still gives a cycle about every 30 mV of each half.
GRID_ENDS = (0.45, 1.30)
END_SPAN = 0.1
END_SLOWING = 2
GRID = np.unique(np.round(np.concatenate((
    np.arange(GRID_ENDS[0], GRID_ENDS[1] + 1e-6, 0.05),
    np.arange(GRID_ENDS[0], GRID_ENDS[0] + END_SPAN + 1e-6, 0.01),
    np.arange(GRID_ENDS[1] - END_SPAN, GRID_ENDS[1] + 1e-6, 0.01))), 3))

# Held filter
STANDBY = 100e-6
RUN_CYCLES = 6
WAKE_EDGE = 2
AFTER_CYCLES = 24
QUIET = 0.5e-9
# Leakage is read at the held level and this far below it, for its conductance.
LEAK_STEP = 10e-3
CAPACITANCE_FREQUENCY = 100e3
# The loop runs step at most 100 ps. Capping them at the 10 ps print step costs
# eight times the CPU, and each step's current tolerance then adds up to 0.8 fC
# a period at tt, where wake runs at 100 ps and 1 ns agree within 0.05 fC.
MAX_STEP = 100e-12
# The reset pulse's width is read from a short run at 10 ps, as crossings read
# at 100 ps come out 35 ps wide at tt.
WIDTH_CYCLES = 3
WIDTH_STEP = 10e-12
# Op-amp B counts as settled once vbn stays this close to its running level.
REPLICA_BAND = 2e-3
# The pump's nodes that stay out of the held filter, printed at wake against their running levels
PUMP_NODES = {"rep": "xcp.rep", "steer": "xcp.steer", "sample": "xcp.xscf.cs"}
# The wake run's vectors, in the order it writes them
WAKE_VECTORS = ("ref", "up", "dn", "vctrl", "c1", "vref", "vbn", *PUMP_NODES)

# The first divided edge comes N cycles of the ring, the latency and this
# fraction of a cycle after the release. Both ends count, since an edge can
# just meet or just miss the release. Relock moves by up to 0.2 us over the
# cycle, so its grid is refined round the worst point down to 1/256 of a
# cycle. Cold lock moves by under 0.05 us and takes the grid alone.
WAKE_PHASES = np.linspace(0, 1, 17)
WAKE_HALVINGS = 4
COLD_PHASES = np.linspace(0, 1, 9)
ACQUIRE_PERIODS = 400

# Icp at each lock level comes from the pump run at the N = 16 level and at both
# ends of the curves, joined by straight lines. Over 20 levels from 0.48 to
# 1.28 V at tt the pump bent away from those lines by at most 0.04 uA.
ICP_ENDS = GRID_ENDS


def edge_time(cycle):
    """Mid-point of reference edge number cycle at the source."""
    return REF_DELAY + 50e-12 + cycle * PERIOD


def pulses(cycles, vdd):
    """PWL points of reference-like pulses on the given cycles, low elsewhere."""
    points = [(0.0, 0.0)]
    for cycle in cycles:
        rise = edge_time(cycle) - 50e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def fine_steps(name, times, values, vdd, edge=100e-12):
    """A control input stepping at given times, written finely enough for 100 ps edges at 100 us."""
    points = [(0.0, values[0])]
    for when, value in zip(times, values[1:]):
        points += [(when, points[-1][1]), (when + edge, value)]
    pwl = " ".join(f"{t:.9e} {v * vdd:.4g}" for t, v in points)
    return f"v{name}_src {name}_src vss pwl({pwl})\nr{name} {name}_src {name} 1k\n"


# Netlist parts

def filter_nodes(netlist):
    """The nets of vctrl and of C1's top as the loop sees them, from lpf's port list.

    C1 is taken as the node, other than vctrl and ground, that carries the most
    MIM capacitance.
    """
    ports, lines = subcircuit(netlist, "lpf")
    _, top = subcircuit((CIRCUITS / "pll.spice").read_text(), "pll")
    found = [line.split() for line in top if line.split()[-1].lower() == "lpf"]
    if len(found) != 1 or len(found[0]) != len(ports) + 2:
        raise BenchError("pll.spice does not hold one lpf instance matching lpf's ports")
    name, nets = found[0][0].lower(), dict(zip(ports, found[0][1:-1]))
    if "vctrl" not in ports or nets.get("vss") != "vss":
        raise BenchError("lpf has no vctrl and vss ports as the loop wires them")
    area = {}
    for line in lines:
        fields = line.split()
        if not any("cap_mim" in field for field in fields):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        for node in fields[1:3]:
            if node not in ("vctrl", "vss"):
                area[node] = area.get(node, 0.0) + float(sizes["w"]) * float(sizes["l"])
    if not area:
        raise BenchError("lpf holds no capacitor apart from vctrl's")
    c1 = max(area, key=area.get)
    return nets["vctrl"], nets[c1] if c1 in ports else f"{name}.{c1}"


# Decks

def ramp_levels():
    """Levels where the ramp changes rate, with the time each stretch up to it takes at band 0's rate."""
    low, high = GRID_ENDS
    levels = [RAMP_LOW, low, low + END_SPAN, high - END_SPAN, high, RAMP_HIGH]
    rate = (RAMP_HIGH - RAMP_LOW) / RAMP
    slowing = [1, END_SLOWING, 1, END_SLOWING, 1]
    return levels, [(b - a) / rate * k for a, b, k in zip(levels, levels[1:], slowing)]


def curves_deck(corner):
    """Every band in turn, each with the control ramped up and back down."""
    vdd = corner.vdd
    band_times, halves, points = [], [], [(0.0, RAMP_LOW)]
    levels, spans = ramp_levels()
    time = RAMP_START
    for band in range(8):
        if band:
            band_times.append(time)
        stretch = [span * RAMP_GROWTH ** band for span in spans]
        ramp = sum(stretch)
        start = time + RAMP_GAP
        rising = start + np.concatenate(([0.0], np.cumsum(stretch)))
        falling = start + ramp + np.concatenate(([0.0], np.cumsum(stretch[::-1])))
        points += list(zip(rising, levels)) + list(zip(falling[1:], levels[::-1][1:]))
        halves.append(((start, start + ramp), (start + ramp, start + 2 * ramp)))
        time = start + 2 * ramp
    text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp_load iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvctrl_src vctrl_src vss pwl({text})
rvctrl vctrl_src vctrl 1k
{steps("stby", [1e-9], [1, 0], vdd)}
"""
    for bit in range(3):
        body += steps(f"band{bit}", band_times, [(code >> bit) & 1 for code in range(8)], vdd)
    body += f"""
xvco vdd vss vctrl band0 band1 band2 stby ivco_ref vco_out vco
xpresc vdd vss vco_out vss vdd prescaled presc
xclkbuf vdd vss vco_out clk_adc clkbuf
xadc clk_adc vss bench_adc_load
.save v(vco_out) v(vctrl) v(vmid)
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 10p {time:.4e} 0 20p
wrdata curves.dat v(vco_out) v(vctrl) v(vmid)
.endc
"""
    return deck(corner, "band curves from control ramps", body), halves


def loop_inputs(corner, ref_cycles, div_cycles, pfd_en, stby, stops):
    """Reference and divided pulses through drivers, and the sequencer's levels stepping at stops."""
    vdd = corner.vdd
    text = f"""
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_src vss pwl({pulses(ref_cycles, vdd)})
xref_driver ref_src ref vdd vss bench_driver
vdiv_src div_src vss pwl({pulses(div_cycles, vdd)})
xdiv_driver div_src div vdd vss bench_driver
{fine_steps("pfd_en", stops, pfd_en, vdd)}
{fine_steps("stby", stops, stby, vdd)}
{level("preset", 0, vdd)}
"""
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        text += level(f"icp{bit}", value, vdd)
    return text


def running_deck(corner, loop_text, vctrl_net, c1_net, held):
    """The loop less its oscillator, running at the held level with div a copy of ref.

    The PFD then gives only its reset pulses, so each period's charge is the
    pump's own error.
    """
    cycles = list(range(RUN_CYCLES + 1))
    vectors = f"v(ref) v(up) v(dn) v({vctrl_net}) v({c1_net}) v(xcp.vbn) v(vmid)"
    body = FIXTURE + loop_inputs(corner, cycles, cycles, [1, 1], [0, 0], [PERIOD]) + loop_text + f"""
.ic v({vctrl_net})={held:.4f} v({c1_net})={held:.4f} v(vref)={held:.4f}
.save {vectors}
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 10p {edge_time(WIDTH_CYCLES) + PERIOD / 2:.6e} 0 {WIDTH_STEP:.3e}
wrdata widths.dat v(up) v(dn)
destroy all
tran 10p {edge_time(RUN_CYCLES) + PERIOD / 2:.6e} 0 {MAX_STEP:.3e}
wrdata running.dat {vectors}
.endc
"""
    return deck(corner, "loop running at the held level", body, above=["cp.spice"])


def metered_pump(loop_text):
    """The loop with the pump on a supply of its own, vdd_pump."""
    lines = loop_text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "cp"]
    if len(found) != 1 or lines[found[0]].split()[1] != "vdd":
        raise BenchError("the loop does not hold one cp instance with vdd at its first port")
    fields = lines[found[0]].split()
    fields[1] = "vdd_pump"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\nvmeter_pump vdd vdd_pump 0\n"


def leak_deck(corner, loop_text, vctrl_net, c1_net, held, above=("cp.spice",)):
    """Currents into vctrl, C1 and vref held in standby, at the held level and just below it.

    Then the small-signal current into vref at that level gives its capacitance.
    The pump's own supply current in standby is read at the held level.
    """
    body = FIXTURE + loop_inputs(corner, [], [], [0, 0], [1, 1], [PERIOD]) + metered_pump(loop_text) + f"""
.param level={held:.5f}
vhold_vctrl {vctrl_net} 0 dc {{level}}
vhold_c1 {c1_net} 0 dc {{level}}
vhold_vref vref 0 dc {{level}} ac 1
.control
set num_threads=1
op
let leak_vctrl = i(vhold_vctrl)
let leak_c1 = i(vhold_c1)
let leak_vref = i(vhold_vref)
let pump_standby = i(vmeter_pump)
print leak_vctrl leak_c1 leak_vref pump_standby
ac lin 1 {CAPACITANCE_FREQUENCY:.4e} {CAPACITANCE_FREQUENCY:.4e}
let vref_susceptance = -imag(i(vhold_vref))
print vref_susceptance
destroy all
alterparam level={held - LEAK_STEP:.5f}
reset
op
let below_vctrl = i(vhold_vctrl)
let below_c1 = i(vhold_c1)
let below_vref = i(vhold_vref)
print below_vctrl below_c1 below_vref
.endc
"""
    return deck(corner, "leakage of the held nodes in standby", body, above=above)


class WakeTimes:
    """Reference edges of the wake run, which starts in standby."""

    def __init__(self, after=AFTER_CYCLES):
        self.wake = WAKE_EDGE
        self.release = self.wake + model.CLAMP_WAIT
        self.last = self.release + after
        self.stop = edge_time(self.last) + PERIOD / 2


def wake_deck(corner, loop_text, vctrl_net, c1_net, start, times, above=("cp.spice",), reltol=1e-3,
              max_step=MAX_STEP):
    """The loop less its oscillator woken as the sequencer does, from its standby state.

    The operating point is taken in standby with the held nodes at their levels
    after the droop, so the rest of the pump starts as 100 us of standby leaves
    it. div is a copy of ref once pfd_en is up.
    """
    offset = model.CLOCK_TO_OUTPUT
    ref_cycles = list(range(times.last + 1))
    div_cycles = list(range(times.release + 1, times.last + 1))
    stops = [edge_time(times.wake) + offset, edge_time(times.release) + offset]
    pump_nodes = " ".join(f"v({node})" for node in PUMP_NODES.values())
    vectors = f"v(ref) v(up) v(dn) v({vctrl_net}) v({c1_net}) v(vref) v(xcp.vbn) {pump_nodes}"
    body = FIXTURE + loop_inputs(corner, ref_cycles, div_cycles, [0, 0, 1], [1, 0, 0], stops) + loop_text + f"""
.ic v({vctrl_net})={start["vctrl"]:.5f} v({c1_net})={start["c1"]:.5f} v(vref)={start["vref"]:.5f}
.save {vectors}
.options method=trap reltol={reltol:g}
.control
set num_threads=1
option klu
tran 10p {times.stop:.6e} 0 {max_step:.3e}
wrdata wake.dat {vectors}
.endc
"""
    return deck(corner, "wake from standby and the clamp wait", body, above=above)


# Reading the runs

def wake_waves(corner):
    """The wake run's record, each vector by its name in WAKE_VECTORS."""
    time, columns = waveforms(corner.workdir / "wake.dat", len(WAKE_VECTORS))
    return time, dict(zip(WAKE_VECTORS, columns))


def measured_filter(corner, loop_text, level, vctrl_net, c1_net):
    """R, C1 and C2 fitted at the level with ref low and with ref high, and averaged."""
    run(corner, "filter", filter_deck(corner, loop_text, level, vctrl_net, c1_net))
    fits = []
    for state in ("low", "high"):
        data = table(corner.workdir / f"filter_{state}.dat", 6)
        try:
            fit = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        except MeasurementError as error:
            raise BenchError(f"filter fit with ref {state}: {error}") from error
        if fit.residual > FILTER_RESIDUAL:
            raise BenchError(f"the filter fit with ref {state} misses by {fit.residual:.1%}")
        fits.append(fit.loop_filter)
    # The sampling capacitor sits on vctrl for half of each period.
    return model.Filter(r=float(np.mean([f.r for f in fits])), c1=float(np.mean([f.c1 for f in fits])),
                        c2=float(np.mean([f.c2 for f in fits])))


def measured_droop(corner, loop_text, vctrl_net, c1_net, held, loop_filter, above=("cp.spice",)):
    """Droop of the held nodes over the standby, vref's capacitance and the pump's standby current."""
    run(corner, "leak", leak_deck(corner, loop_text, vctrl_net, c1_net, held, above=above))
    log = (corner.workdir / "leak.log").read_text()
    found = measures(log, ["leak_vctrl", "leak_c1", "leak_vref", "below_vctrl", "below_c1", "below_vref",
                           "vref_susceptance", "pump_standby"])
    vref_capacitance = found["vref_susceptance"] / (2 * np.pi * CAPACITANCE_FREQUENCY)
    try:
        droop = held_droop({node: found[f"leak_{node}"] for node in ("vctrl", "c1", "vref")},
                           {node: found[f"below_{node}"] for node in ("vctrl", "c1", "vref")},
                           LEAK_STEP, loop_filter, vref_capacitance, STANDBY)
    except MeasurementError as error:
        raise BenchError(f"droop: {error}") from error
    return droop, vref_capacitance, found["pump_standby"]


def band_curves(corner, halves):
    """Each band's curve, and the preset level vmid as the bias gives it."""
    time, (out, vctrl, vmid) = waveforms(corner.workdir / "curves.dat", 3)
    curves = []
    for band, (rising, falling) in enumerate(halves):
        try:
            curve = ramp_curve(time, out, vctrl, corner.vdd / 2, rising, falling, GRID)
        except MeasurementError as error:
            raise BenchError(f"band {band}: {error}") from error
        curves.append(curve)
    return curves, float(np.mean(vmid[time > RAMP_START]))


def reaches(curve, frequency):
    return curve.hertz[0] <= frequency <= curve.hertz[-1]


def gain_of(curve):
    return model.TabulatedGain(tuple(curve.volts), tuple(curve.hertz))


def worst_phase(time_at, phases, halvings):
    """time_at over the phases, and then each side of the worst at half the last step, halvings times.

    time_at returns a tuple whose first item is the time. Every phase tried
    is kept, so a tie goes to the later phase.
    """
    found = {float(phase): time_at(float(phase)) for phase in phases}
    step = float(np.min(np.diff(np.sort(list(found)))))
    for _ in range(halvings):
        worst = max(found, key=lambda phase: (found[phase][0], phase))
        step /= 2
        for phase in (worst - step, worst + step):
            if 0 <= phase <= 1 and phase not in found:
                found[phase] = time_at(phase)
    return found


def slope_at(curve, vctrl):
    return float(np.interp(vctrl, curve.volts, np.gradient(curve.hertz, curve.volts)))


class Stages:
    """CPU seconds of the simulations since the last call."""

    def __init__(self):
        self.last = 0.0

    def __call__(self, name):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = usage.ru_utime + usage.ru_stime
        figure(f"{name}_cpu_s", total - self.last, 0)
        self.last = total


def main():
    corner = Corner.from_env()
    stage = Stages()
    netlist = corner.netlist.read_text()
    loop_text = split_loop(netlist)
    vctrl_net, c1_net = filter_nodes(netlist)

    # Band curves
    text, halves = curves_deck(corner)
    run(corner, "curves", text)
    curves, v_preset = band_curves(corner, halves)
    for band, curve in enumerate(curves):
        figure(f"band{band}_lag_ns", curve.lag * 1e9, 2)
    stage("curves")

    # Band and control level at N = 16, nearest mid-band as the search will want
    target = N_CENTRE * F_REF
    centre = [band for band, curve in enumerate(curves) if reaches(curve, target)]
    if not centre:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz")
    band = min(centre, key=lambda b: abs(model.locked_vctrl(gain_of(curves[b]), N_CENTRE) - v_preset))
    v_centre = model.locked_vctrl(gain_of(curves[band]), N_CENTRE)

    # Pump, divider latency and filter
    release = edge_time(0) - 1.5e-9
    pump_levels = [v_centre, *ICP_ENDS]
    run(corner, "pump", pump_deck(corner, loop_text, pump_levels))
    log = (corner.workdir / "pump.log").read_text()
    currents = measures(log, [f"{name}{k}" for k in range(len(pump_levels)) for name in ("iup", "idn")])
    ups = [currents[f"iup{k}"] for k in range(len(pump_levels))]
    downs = [-currents[f"idn{k}"] for k in range(len(pump_levels))]
    if not all(value > 0 for value in ups + downs):
        raise BenchError(f"the pump gives {min(ups):.3g} A up and {min(downs):.3g} A down at worst")
    up, down = ups[0], downs[0]
    order = np.argsort(pump_levels)
    icp_volts = np.array(pump_levels)[order]
    icp_levels = ((np.array(ups) + np.array(downs)) / 2)[order]

    def icp_at(vctrl):
        if not icp_volts[0] <= vctrl <= icp_volts[-1]:
            raise BenchError(f"the pump run does not reach {vctrl:.3f} V")
        return float(np.interp(vctrl, icp_volts, icp_levels))
    stage("pump")

    run(corner, "latency", latency_deck(corner, band, v_centre, release, release + PERIOD + 5e-9))
    time, (oscillator, div) = waveforms(corner.workdir / "latency.dat", 2)
    try:
        latency, _ = divider_latency(release, edges.crossings(time, oscillator, corner.vdd / 2),
                                     edges.crossings(time, div, corner.vdd / 2), N_CENTRE)
    except MeasurementError as error:
        raise BenchError(f"divider latency: {error}") from error
    stage("latency")

    loop_filter = measured_filter(corner, loop_text, v_centre, vctrl_net, c1_net)
    stage("filter")

    # The jitter's sources need only these parameters, so they run beside the
    # held-filter runs. The loop shapes them once the running run has measured
    # the PFD's reset, and its figures still come out last.
    icp = icp_at(v_centre)
    kvco = slope_at(curves[band], v_centre)
    jitter_loop = Loop(filter=loop_filter, icp=icp, kvco=kvco, divide=N_CENTRE, f_ref=F_REF, band=band,
                       vctrl=v_centre, latency=latency)
    background = ThreadPoolExecutor(max_workers=1)
    jitter = background.submit(measure_sources, corner, corner.workdir / "jitter", jitter_loop)

    # Band search at every N, and the locked level farthest from preset to hold
    at_preset = [float(np.interp(v_preset, curve.volts, curve.hertz)) for curve in curves]
    searches, locked = {}, {}
    try:
        for divide in DIVIDES:
            search = model.band_search(at_preset, divide, latency)
            if not reaches(curves[search.code], divide * F_REF):
                raise BenchError(f"the search keeps band {search.code} at N = {divide}, which does not reach "
                                 f"{divide * F_REF / 1e6:.0f} MHz")
            searches[divide] = search
            locked[divide] = model.locked_vctrl(gain_of(curves[search.code]), divide)
    except ValueError as error:
        raise BenchError(f"model: {error}") from error
    held = max(locked.values(), key=lambda v: abs(v - v_preset))

    # Held filter: running, standby leakage and the wake
    run(corner, "running", running_deck(corner, loop_text, vctrl_net, c1_net, held))
    time, columns = waveforms(corner.workdir / "running.dat", 7)
    ref, up_wave, dn_wave, vctrl, c1, vbn, vmid = columns
    quiet = [edge_time(cycle) - QUIET for cycle in range(2, RUN_CYCLES + 1)]
    fine_time, (fine_up, fine_down) = waveforms(corner.workdir / "widths.dat", 2)
    try:
        widths = both_high_widths(fine_time, fine_up, fine_down, corner.vdd / 2)
        steady = period_charges(time, vctrl, c1, quiet, loop_filter)
    except MeasurementError as error:
        raise BenchError(f"running run: {error}") from error
    reset = float(np.mean(widths[1:]))
    vbn_running = float(np.mean(np.interp(quiet, time, vbn)))

    droop, vref_capacitance, standby_current = measured_droop(corner, loop_text, vctrl_net, c1_net, held,
                                                              loop_filter)

    times = WakeTimes()
    start = {"vctrl": held + droop.vctrl, "c1": held + droop.c1, "vref": held + droop.vref}
    run(corner, "wake", wake_deck(corner, loop_text, vctrl_net, c1_net, start, times))
    time, waves = wake_waves(corner)
    vctrl, c1, vref, vbn = (waves[name] for name in ("vctrl", "c1", "vref", "vbn"))
    pump_waves = {name: waves[name] for name in PUMP_NODES}
    samples = [edge_time(cycle) - QUIET for cycle in range(times.wake, times.last + 1)]
    wake = edge_time(times.wake) + model.CLOCK_TO_OUTPUT
    release = edge_time(times.release) + model.CLOCK_TO_OUTPUT
    # A vbn that stays off its running level through the record is a result,
    # printed as replica_settled = 0 with the record's length after the wake as
    # replica_settle_ns, a lower bound, and the wake charges below still carry it.
    try:
        replica = settling_time(time, vbn, wake, vbn_running, REPLICA_BAND)
    except NotSettledError:
        replica = None
    except MeasurementError as error:
        raise BenchError(f"wake run: {error}") from error
    # Every pump node at the wake, against vref or vbn's running level, and
    # vctrl's largest excursion from its held level through the clamp wait
    at_wake = np.searchsorted(time, wake)
    if not 0 < at_wake < time.size or release > time[-1]:
        raise BenchError("wake run: the record does not cover the wake and the clamp wait")
    offsets = {name: float(wave[at_wake] - vref[at_wake]) for name, wave in pump_waves.items()}
    offsets["vbn"] = float(vbn[at_wake] - vbn_running)
    waiting_span = (time >= wake) & (time <= release)
    excursion = vctrl[waiting_span] - start["vctrl"]
    kick = float(excursion[np.argmax(np.abs(excursion))])
    try:
        woken = period_charges(time, vctrl, c1, samples, loop_filter)
    except MeasurementError as error:
        raise BenchError(f"wake run: {error}") from error
    # The model starts on the first edge after release. What the clamp wait put
    # on the filter lands with that edge's kick, and from there on each period
    # gives its charge less the running pump's own.
    waiting = model.CLAMP_WAIT + 1
    kicks = woken[waiting:] - float(np.mean(steady))
    kicks[0] += float(np.sum(woken[:waiting]))

    def pump_at(vctrl):
        """The pump run's sources at N = 16, scaled to the Icp at the level."""
        scale = icp_at(vctrl) / icp
        return model.Pump(up=up * scale, down=down * scale, reset=reset)

    figure("icp_ua", icp * 1e6, 2)
    figure("icp_up_ua", up * 1e6, 2)
    figure("icp_down_ua", down * 1e6, 2)
    figure("mismatch_pct", 200 * (up - down) / (up + down), 3)
    figure("reset_ps", reset * 1e12, 1)
    figure("r_kohm", loop_filter.r / 1e3)
    figure("c1_pf", loop_filter.c1 * 1e12)
    figure("c2_pf", loop_filter.c2 * 1e12)
    figure("latency_ns", latency * 1e9)
    figure("band_n16", band, 0)
    figure("vctrl_n16_v", v_centre)
    figure("kvco_mhz_per_v", slope_at(curves[band], v_centre) / 1e6, 1)
    figure("preset_level_v", v_preset)
    for code, curve in enumerate(curves):
        figure(f"band{code}_preset_mhz", at_preset[code] / 1e6, 1)
        figure(f"band{code}_kvco_mhz_per_v", slope_at(curve, v_preset) / 1e6, 1)
    for divide, search in searches.items():
        figure(f"search_n{divide}_band", search.code, 0)
    figure("held_level_v", held)
    figure("vref_capacitance_ff", vref_capacitance * 1e15, 1)
    figure("droop_mv", droop.vctrl * 1e3, 2)
    figure("droop_c1_mv", droop.c1 * 1e3, 2)
    figure("droop_vref_mv", droop.vref * 1e3, 2)
    figure("pump_standby_ua", standby_current * 1e6, 1)
    for name, offset in offsets.items():
        figure(f"wake_{name}_offset_mv", offset * 1e3, 1)
    figure("replica_settled", int(replica is not None), 0)
    figure("replica_settle_ns", (time[-1] - wake if replica is None else replica) * 1e9, 1)
    figure("wake_kick_mv", kick * 1e3, 2)
    figure("wake_charge_fc", float(np.sum(kicks)) * 1e15, 2)

    # Loop gain at N = 16, and the margin at every N in every band that reaches
    # it and in the band the search keeps, each at its lock level with the Icp there
    centre_margin = model.sampled_margin(loop_filter, icp, kvco, N_CENTRE, latency=latency)
    figure("bandwidth_mhz", centre_margin.crossover / 1e6)
    margins = []
    for divide in DIVIDES:
        for code, curve in enumerate(curves):
            if reaches(curve, divide * F_REF):
                vctrl_lock = model.locked_vctrl(gain_of(curve), divide)
                band_gain = slope_at(curve, vctrl_lock)
                found = model.sampled_margin(loop_filter, icp_at(vctrl_lock), band_gain, divide, latency=latency)
                margins.append((found.phase_margin, divide, code, vctrl_lock, band_gain, found.crossover,
                                code == searches[divide].code))
    if not margins:
        raise BenchError("no band reaches any divide ratio")
    for name, chosen in (("phase_margin", margins), ("phase_margin_kept", [m for m in margins if m[6]])):
        worst = min(chosen)
        figure(f"{name}_deg", worst[0], 1)
        figure(f"{name}_n", worst[1], 0)
        figure(f"{name}_band", worst[2], 0)
        figure(f"{name}_vctrl_v", worst[3])
        figure(f"{name}_kvco_mhz_per_v", worst[4] / 1e6, 1)
        figure(f"{name}_crossover_mhz", worst[5] / 1e6)
    figure("filter_zero_mhz", loop_filter.zero / (2 * np.pi) / 1e6)
    levels = [m[3] for m in margins]
    figure("icp_lowest_ua", min(icp_at(v) for v in levels) * 1e6, 2)
    figure("icp_highest_ua", max(icp_at(v) for v in levels) * 1e6, 2)

    # Cold lock from rst_n and relock from the write that clears standby, at
    # every N and ring phase
    cold, warm = [], []
    try:
        for divide in DIVIDES:
            search = searches[divide]
            gain = gain_of(curves[search.code])
            pump = pump_at(locked[divide])
            for phase in COLD_PHASES:
                started = model.acquire(gain, divide, v_preset, search.start_cycles, latency, phase=phase,
                                        loop_filter=loop_filter, pump=pump, periods=ACQUIRE_PERIODS)
                # the logic retries a start the acquire timer ends, and then raises cal_fail
                acquiring = round(started.lock_time * model.F_REF) - search.start_cycles
                cold.append((started.lock_time, divide, phase, search.code, not model.acquire_in_time(acquiring),
                             search.cycles, acquiring))

            def relock(phase, gain=gain, divide=divide, pump=pump):
                # A relock still unlocked at the end of the record gives the
                # record's end, a lower bound, and relock_in_record = 0.
                try:
                    woke = model.acquire(gain, divide, locked[divide] + droop.vctrl, model.WAKE_START,
                                         latency, phase=phase, loop_filter=loop_filter, pump=pump,
                                         across=droop.vctrl - droop.c1, kicks=kicks, periods=ACQUIRE_PERIODS)
                    return woke.lock_time, woke.initial_error, True
                except model.NoLockError as error:
                    return error.bound, float("nan"), False

            for phase, (time_taken, error, held) in worst_phase(relock, WAKE_PHASES, WAKE_HALVINGS).items():
                warm.append((time_taken, divide, phase, error, held))
    except ValueError as error:
        raise BenchError(f"model: {error}") from error
    slowest = max(cold)
    figure("lock_us", slowest[0] * 1e6)
    figure("lock_n", slowest[1], 0)
    figure("lock_phase", slowest[2], 3)
    figure("search_cycles", max(entry[5] for entry in cold), 0)
    figure("cal_fail", int(any(entry[4] for entry in cold)), 0)
    figure("acquire_cycles", max(entry[6] for entry in cold), 0)
    slowest = max(warm, key=lambda entry: entry[:3])
    figure("relock_in_record", int(all(entry[4] for entry in warm)), 0)
    figure("relock_us", slowest[0] * 1e6)
    figure("relock_n", slowest[1], 0)
    figure("relock_phase", slowest[2], 4)
    if slowest[4]:
        figure("relock_initial_error_ps", slowest[3] * 1e12, 1)

    parameters = {
        "run": f"model bench, corner {corner.name}, {corner.vdd} V, {corner.temp} C, schematic",
        "icp_up_a": up, "icp_down_a": down, "reset_s": reset, "icp_code": ICP_CODE,
        "filter": {"r_ohm": loop_filter.r, "c1_f": loop_filter.c1, "c2_f": loop_filter.c2},
        "latency_s": latency, "preset_level_v": v_preset, "held_level_v": held,
        "droop_v": {"vctrl": droop.vctrl, "c1": droop.c1, "vref": droop.vref},
        "replica_settle_s": replica, "wake_charges_c": [float(q) for q in kicks],
        "pump_standby_a": standby_current, "wake_offsets_v": offsets, "wake_kick_v": kick,
        "band_n16": band, "vctrl_n16_v": v_centre,
        "search": {str(divide): {"code": search.code, "cycles": search.cycles, "start_cycles": search.start_cycles,
                                 "end_code": search.end_code}
                   for divide, search in searches.items()},
        "icp_levels": {"volts": icp_volts.tolist(), "icp_a": icp_levels.tolist()},
        "bands": [{"code": code, "volts": curve.volts.tolist(), "hertz": curve.hertz.tolist(), "lag_s": curve.lag}
                  for code, curve in enumerate(curves)],
    }
    (corner.workdir / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # Jitter, last, so every other figure is out first
    estimated = shape(jitter.result(), replace(jitter_loop, reset=reset), corner.temp)
    background.shutdown()
    figure("jitter_ps", estimated.total_ps, 2)
    for source, share in estimated.shares.items():
        figure(f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower())}_ps", share, 2)
    print(f"jitter reference assumption: {estimated.reference}", file=sys.stderr)
    # Both ran at once, so their CPU is counted together.
    stage("held_and_jitter")


if __name__ == "__main__":
    bench(main, "model", own=True)

"""Model bench: short block runs at the corner give the loop model its parameters."""

import json
import re
import resource
import sys

import numpy as np

from benches.loop import latency_deck, pump_deck, split_loop, subcircuit, waveforms, without
from impelo import edges, model
from impelo.closedloop import F_REF, FIXTURE, PERIOD, REF_DELAY, bits, level, steps
from impelo.parameters import level_change, ramp_curve, settling_time
from impelo.spice import CIRCUITS, bench, BenchError, Corner, deck, figure, run, table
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
GRID = np.round(np.arange(0.45, 1.3001, 0.05), 3)

# Held filter
STANDBY = 100e-6
PRE_CYCLES = 6
AFTER_CYCLES = 18
QUIET = 0.5e-9
# Op-amp B counts as settled once vbn stays this close to its running level.
REPLICA_BAND = 2e-3

FILTER_BAND = (0.1e6, 20e6)
FILTER_POINTS = 3
FILTER_BIAS = 10e6
FILTER_RESIDUAL = 0.05

# The worst start phase of the ring at wake is searched over these fractions of a cycle.
WAKE_PHASES = np.linspace(0, 1, 8, endpoint=False)
ACQUIRE_PERIODS = 400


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
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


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

def curves_deck(corner):
    """Every band in turn, each with the control ramped up and back down."""
    vdd = corner.vdd
    band_times, halves, points = [], [], [(0.0, RAMP_LOW)]
    time = RAMP_START
    for band in range(8):
        if band:
            band_times.append(time)
        ramp = RAMP * RAMP_GROWTH ** band
        start = time + RAMP_GAP
        points += [(start, RAMP_LOW), (start + ramp, RAMP_HIGH), (start + 2 * ramp, RAMP_LOW)]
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
.save v(vco_out) v(vctrl)
.options method=trap reltol=1e-3
.control
set num_threads=1
tran 10p {time:.4e} 0 20p
wrdata curves.dat v(vco_out) v(vctrl)
.endc
"""
    return deck(corner, "band curves from control ramps", body), halves


def filter_deck(corner, loop_text, vctrl_net, c1_net, vctrl_start):
    """Current injected into vctrl with the pump idle, at each static level of ref."""
    vdd = corner.vdd
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vreference ref 0 dc 0
vstby stby 0 dc 0
vpreset preset 0 dc 0
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
"""
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += f"vicp{bit} icp{bit} 0 dc {vdd if value else 0}\n"
    # The holding resistors set the operating point and are fitted out as a conductance.
    body += without(loop_text, ("xpfd",)) + f"""
vhold hold 0 dc {vctrl_start:.4f}
rhold hold {vctrl_net} {FILTER_BIAS:.4e}
rhold_vref hold vref {FILTER_BIAS:.4e}
iinject 0 {vctrl_net} dc 0 ac 1
.control
set num_threads=1
ac dec {FILTER_POINTS} {FILTER_BAND[0]:.4e} {FILTER_BAND[1]:.4e}
wrdata filter_low.dat v({vctrl_net}) v({c1_net})
destroy all
alter vreference dc = {vdd}
ac dec {FILTER_POINTS} {FILTER_BAND[0]:.4e} {FILTER_BAND[1]:.4e}
wrdata filter_high.dat v({vctrl_net}) v({c1_net})
.endc
"""
    return deck(corner, "loop filter and its loads on vctrl", body, above=["cp.spice"])


class HeldTimes:
    """Reference edges of the held-filter run."""

    def __init__(self):
        self.entry = PRE_CYCLES
        self.wake = PRE_CYCLES + int(round(STANDBY / PERIOD))
        self.release = self.wake + model.CLAMP_WAIT
        self.last = self.release + AFTER_CYCLES
        self.stop = edge_time(self.last) + PERIOD / 2


def held_deck(corner, loop_text, vctrl_net, c1_net, vctrl_start, times):
    """The loop less its oscillator, running, then held in standby and woken as the sequencer does.

    div is a copy of ref, so the PFD gives only its reset pulses and each
    period's charge is the pump's own error.
    """
    vdd = corner.vdd
    offset = model.CLOCK_TO_OUTPUT
    # ref is held low through the standby. Its edges reach the held nodes only
    # through open switches, and 5000 periods of them would cost most of the bench.
    ref_cycles = list(range(0, times.entry + 2)) + list(range(times.wake - 2, times.last + 1))
    div_cycles = list(range(0, times.entry)) + list(range(times.release + 1, times.last + 1))
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
vref_src ref_src vss pwl({pulses(ref_cycles, vdd)})
xref_driver ref_src ref vdd vss bench_driver
vdiv_src div_src vss pwl({pulses(div_cycles, vdd)})
xdiv_driver div_src div vdd vss bench_driver
{steps("pfd_en", [edge_time(times.entry) + offset, edge_time(times.release) + offset], [1, 0, 1], vdd)}
{steps("stby", [edge_time(times.entry) + offset, edge_time(times.wake) + offset], [0, 1, 0], vdd)}
{level("preset", 0, vdd)}
"""
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += level(f"icp{bit}", value, vdd)
    vectors = f"v(ref) v(up) v(dn) v({vctrl_net}) v({c1_net}) v(vref) v(xcp.vbn) v(vmid)"
    body += loop_text + f"""
.ic v({vctrl_net})={vctrl_start:.4f} v({c1_net})={vctrl_start:.4f} v(vref)={vctrl_start:.4f}
.save {vectors}
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 10p {times.stop:.6e} 0 {STANDBY / 200:.3e}
wrdata held.dat {vectors}
.endc
"""
    return deck(corner, "held filter through 100 us of standby and the wake", body, above=["cp.spice"])


# Reading the runs

def band_curves(corner, halves):
    time, (out, vctrl) = waveforms(corner.workdir / "curves.dat", 2)
    curves = []
    for band, (rising, falling) in enumerate(halves):
        try:
            curve = ramp_curve(time, out, vctrl, corner.vdd / 2, rising, falling, GRID)
        except MeasurementError as error:
            raise BenchError(f"band {band}: {error}") from error
        curves.append(curve)
    return curves


def reaches(curve, frequency):
    return curve.hertz[0] <= frequency <= curve.hertz[-1]


def gain_of(curve):
    return model.TabulatedGain(tuple(curve.volts), tuple(curve.hertz))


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
    curves = band_curves(corner, halves)
    for band, curve in enumerate(curves):
        figure(f"band{band}_lag_ns", curve.lag * 1e9, 2)
    stage("curves")

    # Band and control level at N = 16, nearest mid-band as the search will want
    target = N_CENTRE * F_REF
    centre = [band for band, curve in enumerate(curves) if reaches(curve, target)]
    if not centre:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz")
    band = min(centre, key=lambda b: abs(model.locked_vctrl(gain_of(curves[b]), N_CENTRE) - 0.875))
    v_centre = model.locked_vctrl(gain_of(curves[band]), N_CENTRE)

    # Pump, divider latency and filter
    release = edge_time(0) - 1.5e-9
    run(corner, "pump", pump_deck(corner, loop_text, [v_centre]))
    log = (corner.workdir / "pump.log").read_text()
    currents = {}
    for name in ("iup0", "idn0"):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise BenchError(f"the pump deck gave no {name}")
        currents[name] = float(found[-1])
    up, down = currents["iup0"], -currents["idn0"]
    if not (up > 0 and down > 0):
        raise BenchError(f"the pump gives {up:.3g} A up and {down:.3g} A down")
    stage("pump")

    run(corner, "latency", latency_deck(corner, band, v_centre, release, release + PERIOD + 5e-9))
    time, (oscillator, div) = waveforms(corner.workdir / "latency.dat", 2)
    try:
        latency, _ = divider_latency(release, edges.crossings(time, oscillator, corner.vdd / 2),
                                     edges.crossings(time, div, corner.vdd / 2), N_CENTRE)
    except MeasurementError as error:
        raise BenchError(f"divider latency: {error}") from error
    stage("latency")

    run(corner, "filter", filter_deck(corner, loop_text, vctrl_net, c1_net, v_centre))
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
    loop_filter = model.Filter(r=float(np.mean([f.r for f in fits])), c1=float(np.mean([f.c1 for f in fits])),
                               c2=float(np.mean([f.c2 for f in fits])))
    stage("filter")

    # Held filter through standby and wake
    times = HeldTimes()
    run(corner, "held", held_deck(corner, loop_text, vctrl_net, c1_net, v_centre, times))
    time, columns = waveforms(corner.workdir / "held.dat", 8)
    ref, up_wave, dn_wave, vctrl, c1, vref, vbn, vmid = columns
    quiet = [edge_time(cycle) - QUIET for cycle in range(2, times.entry + 1)]
    running = [edge_time(cycle) - QUIET for cycle in range(times.release + 1, times.last + 1)]
    try:
        before, released = edge_time(times.entry) - QUIET, edge_time(times.release)
        wake = edge_time(times.wake) + model.CLOCK_TO_OUTPUT
        droop = {name: level_change(time, wave, before, released)
                 for name, wave in (("vctrl", vctrl), ("c1", c1), ("vref", vref))}
        held = time < edge_time(times.entry)
        widths = both_high_widths(time[held], up_wave[held], dn_wave[held], corner.vdd / 2)
        vbn_running = float(np.mean(np.interp(quiet, time, vbn)))
        replica = settling_time(time, vbn, wake, vbn_running, REPLICA_BAND)
        steady = period_charges(time, vctrl, c1, quiet, loop_filter)
        woken = period_charges(time, vctrl, c1, running, loop_filter)
    except MeasurementError as error:
        raise BenchError(f"held-filter run: {error}") from error
    reset = float(np.mean(widths[1:]))
    kicks = woken - float(np.mean(steady))
    v_preset = float(np.mean(np.interp(quiet, time, vmid)))
    stage("held")

    pump = model.Pump(up=up, down=down, reset=reset)
    icp = (up + down) / 2
    figure("icp_ua", icp * 1e6, 2)
    figure("icp_up_ua", up * 1e6, 2)
    figure("icp_down_ua", down * 1e6, 2)
    figure("mismatch_pct", 100 * (up - down) / icp, 3)
    figure("reset_ps", reset * 1e12, 1)
    figure("r_kohm", loop_filter.r / 1e3)
    figure("c1_pf", loop_filter.c1 * 1e12)
    figure("c2_pf", loop_filter.c2 * 1e12)
    figure("latency_ns", latency * 1e9)
    figure("band_n16", band, 0)
    figure("vctrl_n16_v", v_centre)
    figure("kvco_mhz_per_v", slope_at(curves[band], v_centre) / 1e6, 1)
    figure("preset_level_v", v_preset)
    figure("droop_mv", droop["vctrl"] * 1e3, 2)
    figure("droop_c1_mv", droop["c1"] * 1e3, 2)
    figure("droop_vref_mv", droop["vref"] * 1e3, 2)
    figure("replica_settle_ns", replica * 1e9, 1)
    figure("wake_charge_fc", float(np.sum(kicks)) * 1e15, 2)

    # Loop gain at N = 16, and the margin over every N and every band that reaches it
    kvco = slope_at(curves[band], v_centre)
    centre_margin = model.sampled_margin(loop_filter, icp, kvco, N_CENTRE, latency=latency)
    figure("bandwidth_mhz", centre_margin.crossover / 1e6)
    margins = []
    for divide in DIVIDES:
        for code, curve in enumerate(curves):
            if reaches(curve, divide * F_REF):
                vctrl_lock = model.locked_vctrl(gain_of(curve), divide)
                found = model.sampled_margin(loop_filter, icp, slope_at(curve, vctrl_lock), divide,
                                             latency=latency)
                margins.append((found.phase_margin, divide, code))
    if not margins:
        raise BenchError("no band reaches any divide ratio")
    worst = min(margins)
    figure("phase_margin_deg", worst[0], 1)
    figure("phase_margin_n", worst[1], 0)
    figure("phase_margin_band", worst[2], 0)

    # Cold lock and relock at every N
    at_preset = [float(np.interp(v_preset, curve.volts, curve.hertz)) for curve in curves]
    cold, warm = [], []
    try:
        for divide in DIVIDES:
            search = model.band_search(at_preset, divide, latency)
            gain = gain_of(curves[search.code])
            started = model.acquire(gain, divide, v_preset, model.sequence_cycles(), latency,
                                    loop_filter=loop_filter, pump=pump, periods=ACQUIRE_PERIODS)
            cold.append((started.lock_time, divide, search.code, search.cal_fail))
            if not reaches(curves[search.code], divide * F_REF):
                raise BenchError(f"the search keeps band {search.code} at N = {divide}, which does not reach it")
            vctrl_lock = model.locked_vctrl(gain, divide)
            for phase in WAKE_PHASES:
                woke = model.acquire(gain, divide, vctrl_lock + droop["vctrl"], model.CLAMP_WAIT, latency,
                                     phase=phase, loop_filter=loop_filter, pump=pump,
                                     across=droop["vctrl"] - droop["c1"], kicks=kicks, periods=ACQUIRE_PERIODS)
                warm.append((woke.lock_time, divide, phase, woke.initial_error))
    except ValueError as error:
        raise BenchError(f"model: {error}") from error
    slowest = max(cold)
    figure("lock_us", slowest[0] * 1e6)
    figure("lock_n", slowest[1], 0)
    figure("search_cycles", model.sequence_cycles(), 0)
    figure("cal_fail", int(any(entry[3] for entry in cold)), 0)
    slowest = max(warm)
    figure("relock_us", slowest[0] * 1e6)
    figure("relock_n", slowest[1], 0)
    figure("relock_phase", slowest[2], 3)
    figure("relock_initial_error_ps", slowest[3] * 1e12, 1)

    parameters = {
        "run": f"model bench, corner {corner.name}, {corner.vdd} V, {corner.temp} C, schematic",
        "icp_up_a": up, "icp_down_a": down, "reset_s": reset, "icp_code": ICP_CODE,
        "filter": {"r_ohm": loop_filter.r, "c1_f": loop_filter.c1, "c2_f": loop_filter.c2},
        "latency_s": latency, "preset_level_v": v_preset,
        "droop_v": droop, "replica_settle_s": replica, "wake_charges_c": [float(q) for q in kicks],
        "band_n16": band, "vctrl_n16_v": v_centre,
        "bands": [{"code": code, "volts": curve.volts.tolist(), "hertz": curve.hertz.tolist(), "lag_s": curve.lag}
                  for code, curve in enumerate(curves)],
    }
    (corner.workdir / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # Jitter, last, so every other figure is out first
    try:
        from impelo.jitter import Loop, estimate
    except ImportError as error:
        raise BenchError(f"impelo.jitter is not available ({error}), so no jitter figure") from error
    estimated = estimate(corner, corner.workdir, Loop(filter=loop_filter, icp=icp, kvco=kvco, divide=N_CENTRE,
                                                      f_ref=F_REF, band=band, vctrl=v_centre))
    figure("jitter_ps", estimated.total_ps, 2)
    for source, share in estimated.shares.items():
        figure(f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower())}_ps", share, 2)
    print(f"jitter reference assumption: {estimated.reference}", file=sys.stderr)
    stage("jitter")


if __name__ == "__main__":
    bench(main, "model", own=True)

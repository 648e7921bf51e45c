"""Split loop: settling runs with a behavioural oscillator, and the model against them."""

import re
import resource
import sys

import numpy as np

from impelo import edges, model, spur
from impelo.closedloop import (F_REF, FIXTURE, PERIOD, REF_DELAY, bits, level, preset_point, reference,
                               ring_start, steps)
from impelo.spice import CIRCUITS, bench, BenchError, Corner, deck, figure, run_together, table
from impelo.splitloop import (balanced_phase_error, both_high_widths, divider_latency, expected_edges, fit_filter,
                              period_charges, settled_phase_error, settling_charge, worst_relative_error)

N_START = 16
N_STEP = 17
ICP_CODE = 1
PHASE_ERROR = 1e-9
# The sequencer's flip-flop raises pfd_en this long after a reference edge.
CLOCK_TO_OUTPUT = 0.3e-9
RELEASE_CYCLE = 1
# Reference cycles after the first divided edge. At tt the loop locks 37
# cycles after the phase step and relocks 76 after the divide step, and at
# ss_hot, with 0.55 of tt's loop gain, the settling alone takes about 45 and 100.
# The runs last at least this long, which the model rows compare over.
PHASE_CYCLES = 55
STEP_EDGE = 6
DIVIDE_CYCLES = 115
# From there on each run checks its last edges once a period and stops where
# the mean error and the balance of the last 20 periods agree within
# SETTLED_AGREEMENT, which takes until about 90 and 140 cycles at tt and 110
# and 170 at ss_hot. At ss, 1.71 V and -40 C the divide step took 174 cycles,
# and a development run with the low-Vt filter switches but op-amp A still in
# the shared cell had not agreed by 250, so the limits leave room past that.
# A run that has not agreed by its limit fails the bench.
SETTLED_AGREEMENT = 3e-12
PHASE_LIMIT = 250
DIVIDE_LIMIT = 400
# The settling runs keep their phase errors to 2 ps of a 25 ps step at this
# step and the corner's reltol. 400 ps moves them by up to 9 ps, and reltol
# 1e-3 by up to 40 ps.
MAXIMUM_STEP = 200e-12

# The behavioural divided clock crosses the delay line with 3 ns edges, which
# the line's interpolation keeps exact at the run's step. It is then sharpened
# to about 300 ps before the kit inverters, because a sharper edge can fall
# inside one 200 ps step and move the driven edge by up to 6 ps.
LINE_EDGE = 3e-9
SHARPEN = 10
# The integrator holds divided cycles as volts on this capacitance.
INTEGRATOR = 1e-9
# The counters' output wire, as divctl.spice estimates it
DIV_WIRE = 10e-15
# The PFD's div input and the reference's two loads, minimum inverters
DIV_INPUT = 3e-15
BEHAVIOURAL_TOLERANCE = 1e-12
# The driver's delay moves by about 3 ps over the 6% step in the divided
# frequency, and by more when a step skips the start of an edge.
DRIVER_SPREAD = 5e-12

# The latency run releases div_rst this long before a reference edge.
LATENCY_LEAD = 1.5e-9
# vctrl and C1 are read this long before each reference edge, where the pump is idle in lock.
QUIET = 0.5e-9

ICP_HALF = 80e-9
ICP_WINDOW = 40e-9
FILTER_BAND = (0.1e6, 20e6)
FILTER_POINTS = 3
FILTER_BIAS = 10e6
FILTER_RESIDUAL = 0.05

# Blocks of pll.spice that the settling run keeps, and those it replaces.
KEPT = ("bias", "pfd", "cp", "lpf")
REPLACED = ("vco", "presc", "divctl", "clkbuf")
# The oscillator's control input, its bias rails and its standby inverse
VCO_INPUT = ("xstbyn_n", "xstbyn_p", "xpref", "xpfloor", "xnfloor_d", "xnfloor_m", "xnv",
             "xrdeg", "xnv_en", "xpbias_d", "xpnb", "xnbias_d", "xpbias_off", "xnbias_off",
             "xrfloor1", "xcfloor1", "xrfloor2", "xcfloor2", "xnfloor_run", "xnfloor_park", "xpfloor_park")
SETTLING_VECTORS = ("ref", "div", "vctrl", "c1_top", "lock_ok", "up", "dn")


def reference_edge(cycle):
    """Mid-point of a reference source edge, before the driver."""
    return REF_DELAY + 50e-12 + cycle * PERIOD


# Netlist parts

def subcircuit(text, name):
    """Ports and instance lines of one subcircuit."""
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"subcircuit {name} not found")
    lines = [line.split(";")[0].split("$")[0].strip() for line in found.group(2).splitlines()]
    return found.group(1).split(), [line for line in lines if line and not line.startswith("*")]


def vco_input(netlist):
    """The oscillator's V-to-I stage and bias rails without the ring, so vctrl carries its real load."""
    ports, lines = subcircuit(netlist, "vco")
    kept = [line for line in lines if line.split()[0].lower() in VCO_INPUT]
    found = sorted(line.split()[0].lower() for line in kept)
    if found != sorted(VCO_INPUT):
        missing = sorted(set(VCO_INPUT) - set(found))
        raise BenchError(f"the vco's input stage is not as expected (missing {missing})")
    for port in ("vdd", "vss", "vctrl", "stby", "ivco_ref"):
        if port not in ports:
            raise BenchError(f"the vco has no port {port}")
    return ".subckt vco_input vdd vss vctrl stby ivco_ref\n" + "\n".join(kept) + "\n.ends vco_input\n", ports


def split_loop(netlist):
    """pll.spice's blocks flattened to the top level, with the oscillator reduced to its input stage."""
    _, lines = subcircuit((CIRCUITS / "pll.spice").read_text(), "pll")
    stage, vco_ports = vco_input(netlist)
    kept, replaced = [], []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise BenchError(f"pll.spice holds a line the bench does not expect: {line}")
        cell = fields[-1].lower()
        if cell in KEPT:
            kept.append(line)
        elif cell in REPLACED:
            replaced.append(cell)
            if cell == "vco":
                nets = dict(zip(vco_ports, fields[1:-1]))
                kept.append("xvco_input " + " ".join(nets[port] for port in
                                                     ("vdd", "vss", "vctrl", "stby", "ivco_ref")) + " vco_input")
        else:
            raise BenchError(f"pll.spice instances {cell}, which the split bench does not know")
    if sorted(replaced) != sorted(REPLACED) or len(kept) != len(KEPT) + 1:
        raise BenchError("pll.spice does not hold the blocks the split bench expects")
    return stage + "\n".join(kept) + "\n"


def controls(corner, pfd_release=None):
    """Reference and control inputs, out of standby from the start so the clamps have settled."""
    vdd = corner.vdd
    text = reference(vdd) + level("stby", 0, vdd) + level("preset", 0, vdd)
    if pfd_release is not None:
        text += steps("pfd_en", [pfd_release], [0, 1], vdd)
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        text += level(f"icp{bit}", value, vdd)
    return text


def behavioural(curve, vdd, release, latency, step_edge=None):
    """Oscillator and dividers from the band's curve: an integrator of f(vctrl) / N and a delay line.

    The integrator starts so that it reaches zero at the release with the
    control voltage held, as the counters start from div_rst. From step_edge
    on the count runs at N_STEP. The line delays every edge by the dividers'
    latency, and the kit inverter pair drives div.
    """
    f_start = float(np.interp(curve.vctrl_for(N_START * F_REF), curve.vctrl, curve.frequency))
    table_text = ", ".join(f"{v:.4f}, {f * INTEGRATOR / N_START:.8e}"
                           for v, f in zip(curve.vctrl, curve.frequency))
    count = "v(cycles)"
    if step_edge is not None:
        ratio = N_START / N_STEP
        count = f"(v(cycles) < {step_edge} ? v(cycles) : {step_edge} + (v(cycles) - {step_edge}) * {ratio:.12f})"
    start = -release * f_start / N_START
    # tanh(x / width) spans 10 to 90% over 2 atanh(0.8) width
    width = LINE_EDGE / PERIOD * 2 * np.pi / (2 * np.arctanh(0.8))
    half = vdd / 2
    return f"""
bcycles 0 cycles i=pwl(v(vctrl), {table_text})
ccycles cycles 0 {INTEGRATOR}
bdivided divided_line 0 v={vdd:.4f} * (v(cycles) > 0.75) * (1 + tanh(sin(2 * pi * {count}) / {width:.6f}))
rline divided_line line_in 50
tline line_in 0 divided_slow 0 z0=50 td={latency:.5e}
rterm divided_slow 0 50
bsharp divided 0 v={half:.4f} * (1 + tanh({SHARPEN} * (v(divided_slow) / {half:.4f} - 1)))
xdivided_driver divided div vdd vss bench_driver
cwire_div div vss {DIV_WIRE}
""", start


def settled_transient(earliest, stop, charge_limit, loop_filter, vdd, vctrl="vctrl", c1_net="c1_top"):
    """A transient that stops once its last 20 periods are locked and their net charge is within the limit.

    From the earliest stop on it pauses half a period after each reference
    edge. It counts the edge pairs within the lock window in a row, at the
    first pause back over the last LOCK_COUNT + 1 pairs and then one a pause.
    With more than LOCK_COUNT of them it takes C1 and C2's charge between the
    quiet points before the last reference edge and LOCK_COUNT periods
    earlier, which is the net charge of the periods settled_phase_error
    averages, and stops once that is within the limit. Otherwise it runs to
    stop, and the bench reads the last period from the record. The pauses
    fall on the grid of the earliest stop, which should be half a period
    after a reference edge, as stop should be.
    """
    count = edges.LOCK_COUNT
    threshold = f"{vdd / 2:.4f}"
    # A pause moves the later time steps a little, so none comes before the
    # earliest stop and the record up to it is the same as a run that stops
    # there. A failed measure keeps its old value inside a loop, so each is
    # cleared first. The pauses keep to a fixed grid, because each lands up
    # to a step past its check.
    return f"""let check = {earliest:.6e}
stop when time > $&check
tran 10p {stop:.4e} 0 {MAXIMUM_STEP:.3e}
let clean = -1
let settled = 0
while settled < 1
  let tref = 0
  let tdiv = 0
  meas tran tref when v(ref)={threshold} rise=last
  meas tran tdiv when v(div)={threshold} rise=last
  delete all
  if clean < 0
    let clean = 0
    let back = 0
    while back < {count + 1}
      let from = tref - back * {PERIOD:.6e} - {PERIOD / 2:.6e}
      let rise_ref = 0
      let rise_div = 0
      meas tran rise_ref when v(ref)={threshold} rise=1 td=$&from
      meas tran rise_div when v(div)={threshold} rise=1 td=$&from
      if abs(rise_div - rise_ref) <= {edges.LOCK_WINDOW:.4e}
        let clean = clean + 1
        let back = back + 1
      else
        let back = {count + 1}
      end
    end
  else
    if abs(tdiv - tref) <= {edges.LOCK_WINDOW:.4e}
      let clean = clean + 1
    else
      let clean = 0
    end
  end
  if clean > {count}
    let late = tref - {QUIET:.4e}
    let early = late - {count * PERIOD:.6e}
    let vctrl_late = 0
    let vctrl_early = 0
    let c1_late = 0
    let c1_early = 0
    meas tran vctrl_late find v({vctrl}) at=$&late
    meas tran vctrl_early find v({vctrl}) at=$&early
    meas tran c1_late find v({c1_net}) at=$&late
    meas tran c1_early find v({c1_net}) at=$&early
    let charge = {loop_filter.c1:.6e} * (c1_late - c1_early) + {loop_filter.c2:.6e} * (vctrl_late - vctrl_early)
    if abs(charge) <= {charge_limit:.6e}
      let settled = 1
    end
  end
  if settled < 1
    let check = check + {PERIOD:.6e}
    if check < {stop - PERIOD / 2:.6e}
      stop when time > $&check
      resume
    else
      resume
      break
    end
  end
end"""


def settling_deck(corner, loop_text, curve, name, release, stop, latency, step_edge=None, settle=None):
    """One settling run, which with settle (earliest stop, charge limit, filter) stops once it has settled."""
    vdd = corner.vdd
    vctrl_start = curve.vctrl_for(N_START * F_REF)
    pfd_release = reference_edge(RELEASE_CYCLE) + CLOCK_TO_OUTPUT
    parts, start = behavioural(curve, vdd, release, latency, step_edge)
    vectors = " ".join(f"v({name})" for name in SETTLING_VECTORS)
    if settle is None:
        transient = f"tran 10p {stop:.4e} 0 {MAXIMUM_STEP:.3e}"
    else:
        earliest, charge_limit, loop_filter = settle
        transient = settled_transient(earliest, stop, charge_limit, loop_filter, vdd)
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{controls(corner, pfd_release)}
{loop_text}
{parts}
.ic v(vctrl)={vctrl_start:.4f} v(c1_top)={vctrl_start:.4f} v(vref)={vctrl_start:.4f} v(cycles)={start:.6f}
.save {vectors}
.options method=trap
.control
set num_threads=1
option klu
{transient}
wrdata {name}.dat {vectors}
.endc
"""
    return deck(corner, f"split loop, {name} run", body, above=["cp.spice"])


def accuracy_deck(corner, curve, latency, step_edge=40):
    """The behavioural part alone on a known control waveform, with the settling runs' options.

    The reference driver carries the PFD's and the switched-capacitor filter's
    inputs, so its delay can be read here too.
    """
    vdd = corner.vdd
    v_start = curve.vctrl_for(N_START * F_REF)
    v_step = curve.vctrl_for(N_STEP * F_REF)
    release = reference_edge(RELEASE_CYCLE)
    points = [(0, v_start), (1e-6, v_start), (1.5e-6, v_step), (2.5e-6, v_step)]
    pwl = " ".join(f"{t:.4e} {v:.5f}" for t, v in points)
    parts, start = behavioural(curve, vdd, release, latency, step_edge)
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{reference(vdd)}
cref ref vss {2 * DIV_INPUT}
vvctrl vctrl 0 pwl({pwl})
{parts}
cdiv div vss {DIV_INPUT}
.ic v(cycles)={start:.6f}
.options method=trap
.control
set num_threads=1
option klu
tran 10p {points[-1][0]:.4e} 0 {MAXIMUM_STEP:.3e}
wrdata accuracy.dat v(vctrl) v(divided_slow) v(div) v(ref)
.endc
"""
    return deck(corner, "behavioural oscillator and dividers on a known control waveform", body), release


def latency_deck(corner, band, vctrl, release, stop):
    """Oscillator, prescaler and counters as pll.spice wires them, released from div_rst at N = 16."""
    vdd = corner.vdd
    _, lines = subcircuit((CIRCUITS / "pll.spice").read_text(), "pll")
    kept = [line for line in lines if line.split()[-1].lower() in ("bias",) + REPLACED]
    if len(kept) != 1 + len(REPLACED):
        raise BenchError("pll.spice does not hold the oscillator, dividers and buffer the bench expects")
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{level("stby", 0, vdd)}
{steps("div_rst", [release], [1, 0], vdd)}
vvctrl_src vctrl_src vss {vctrl:.4f}
rvctrl vctrl_src vctrl 1k
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp_load iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    for bit, value in enumerate(bits(N_START - 12, 3)):
        body += level(f"s{bit}", value, vdd)
    for bit, value in enumerate(bits(band, 3)):
        body += level(f"band{bit}", value, vdd)
    body += "\n".join(kept) + f"""
xadc clk_adc vss bench_adc_load
cdiv div vss {DIV_INPUT}
.ic{ring_start(vdd, "xvco.")}
.save v(vco_out) v(div)
.options method=trap
.control
set num_threads=1
option klu
tran 10p {stop:.4e} 0 20p
wrdata latency.dat v(vco_out) v(div)
.endc
"""
    return deck(corner, "divider latency from div_rst", body)


def pump_deck(corner, loop_text, levels):
    """Up and down currents into vctrl held at each level, as in the pump bench."""
    vdd = corner.vdd
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{controls(corner)}
{steps("up_drive", [ICP_HALF], [1, 0], vdd)}{steps("upb_drive", [ICP_HALF], [0, 1], vdd)}
{steps("dn_drive", [ICP_HALF], [0, 1], vdd)}{steps("dnb_drive", [ICP_HALF], [1, 0], vdd)}
"""
    for name in ("up", "upb", "dn", "dnb"):
        body += f"x{name}_driver {name}_drive {name} vdd vss bench_driver\n"
    body += without(loop_text, ("xpfd", "xlpf")) + f"""
.param vpoint={levels[0]:.4f}
vforce vctrl 0 dc {{vpoint}}
.ic v(vref)={{vpoint}}
.options method=trap reltol=1e-3
.control
set num_threads=1
"""
    first = f"from={ICP_HALF - ICP_WINDOW:.4e} to={ICP_HALF:.4e}"
    second = f"from={2 * ICP_HALF - ICP_WINDOW:.4e} to={2 * ICP_HALF:.4e}"
    for k, value in enumerate(levels):
        body += (f"alterparam vpoint={value:.4f}\nreset\ntran 1n {2 * ICP_HALF:.4e}\n"
                 f"meas tran iup{k} avg i(vforce) {first}\nmeas tran idn{k} avg i(vforce) {second}\n"
                 "destroy all\n")
    body += ".endc\n"
    return deck(corner, "pump currents at the preset levels", body, above=["cp.spice"])


def filter_deck(corner, loop_text, vctrl_start, vctrl_net="vctrl", c1_net="c1_top"):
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


def without(loop_text, names):
    """The split loop less some instances."""
    lines = [line for line in loop_text.splitlines() if not line.split() or line.split()[0].lower() not in names]
    if len(lines) != len(loop_text.splitlines()) - len(names):
        raise BenchError(f"the split loop does not hold exactly one of each of {names}")
    return "\n".join(lines)


# Reading the runs

def waveforms(path, count):
    """A wrdata file's time and vectors, with repeated time points dropped."""
    data = table(path, 2 * count)
    time = data[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    if np.any(np.diff(time[keep]) <= 0):
        raise BenchError(f"{path} has a time column that runs backwards")
    return time[keep], [data[keep, 2 * k + 1] for k in range(count)]


class Transient:
    """Edges and phase errors of one closed-loop run."""

    def __init__(self, path, names, vdd, release, first_reference):
        self.time, columns = waveforms(path, len(names))
        self.wave = dict(zip(names, columns))
        self.reference_edges = edges.crossings(self.time, self.wave["ref"], vdd / 2)
        divided = edges.crossings(self.time, self.wave["div"], vdd / 2)
        self.divided_edges = divided[divided > release]
        if self.divided_edges.size < 2:
            raise BenchError(f"{path.name} gave {self.divided_edges.size} divided edges after the release")
        reference_edges = self.reference_edges[self.reference_edges > first_reference - PERIOD / 2]
        self.errors = edges.phase_errors(reference_edges, self.divided_edges)

    def charges(self, loop_filter):
        return period_charges(self.time, self.wave["vctrl"], self.wave["c1"], self.errors.time - QUIET,
                              loop_filter)

    def balance(self, loop_filter, icp):
        """Phase error at which the 20 periods before the last edge would have no net charge, locked or not."""
        return balanced_phase_error(self.errors.error[:-1], self.charges(loop_filter), icp, edges.LOCK_COUNT)

    def tail_mean(self):
        """Mean error of the same 20 periods, locked or not."""
        if self.errors.error.size < edges.LOCK_COUNT + 1:
            raise BenchError(f"only {self.errors.error.size} edges in the run")
        return float(np.mean(self.errors.error[-edges.LOCK_COUNT - 1:-1]))

    def settled(self, loop_filter, icp):
        return settled_phase_error(self.errors.error, self.charges(loop_filter), icp, edges.LOCK_COUNT,
                                   SETTLED_AGREEMENT, edges.LOCK_WINDOW)

    def tail(self):
        return self.time >= self.errors.time[-edges.LOCK_COUNT - 1]


def step_figures(name, response):
    figure(f"{name}_settle_us", response.settling_time * 1e6)
    figure(f"{name}_overshoot_pct", response.overshoot * 100, 2)


def divide_response(divided_edges, step_edge):
    """Oscillator frequency over each divided period, and its step at the given edge."""
    counts = np.where(np.arange(2, divided_edges.size + 1) <= step_edge, N_START, N_STEP)
    return edges.step_response(divided_edges[1:], counts / np.diff(divided_edges), divided_edges[step_edge - 1])


def phase_response(times, errors):
    return edges.step_response(times, errors, times[0], initial=errors[0])


# Bench

def measure_blocks(corner, loop_text, curve):
    """Divider latency, pump currents and the filter at the corner, run at once."""
    vdd = corner.vdd
    v_start = curve.vctrl_for(N_START * F_REF)
    v_step = curve.vctrl_for(N_STEP * F_REF)
    release = reference_edge(0) - LATENCY_LEAD
    latency_folder, pump_folder, filter_folder = run_together(corner, [
        ("latency", latency_deck(corner, curve.band, v_start, release, release + PERIOD + 5e-9)),
        ("pump", pump_deck(corner, loop_text, [v_start, v_step])),
        ("filter", filter_deck(corner, loop_text, v_start)),
    ])

    time, (oscillator, div) = waveforms(latency_folder / "latency.dat", 2)
    divided = edges.crossings(time, div, vdd / 2)
    latency, period = divider_latency(release, edges.crossings(time, oscillator, vdd / 2), divided, N_START)
    figure("divider_latency_ns", latency * 1e9)
    figure("oscillator_preset_mhz", 1e-6 / period, 2)

    pump = read_pump(pump_folder, 2)
    loop_filter = read_filter(filter_folder)
    return latency, pump, loop_filter


def read_pump(folder, levels):
    """Up and down currents of a pump deck's run, averaged over its levels, printed."""
    log = (folder / "pump.log").read_text()
    currents = {}
    for name in [f"{direction}{k}" for direction in ("iup", "idn") for k in range(levels)]:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise BenchError(f"the pump deck gave no {name}")
        currents[name] = float(found[-1])
    up = float(np.mean([currents[f"iup{k}"] for k in range(levels)]))
    down = -float(np.mean([currents[f"idn{k}"] for k in range(levels)]))
    if not (up > 0 and down > 0):
        raise BenchError(f"the pump gives {up:.3g} A up and {down:.3g} A down")
    figure("icp_up_ua", up * 1e6)
    figure("icp_down_ua", down * 1e6)
    return model.Pump(up=up, down=down)


def read_filter(folder):
    """R, C1 and C2 fitted from a filter deck's run with ref low and high, averaged, printed."""
    fits = []
    for state in ("low", "high"):
        data = table(folder / f"filter_{state}.dat", 6)
        fit = fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        if fit.residual > FILTER_RESIDUAL:
            raise BenchError(f"the filter fit with ref {state} misses by {fit.residual:.1%}")
        fits.append(fit.loop_filter)
    # The sampling capacitor sits on vctrl for half of each period.
    loop_filter = model.Filter(r=float(np.mean([f.r for f in fits])), c1=float(np.mean([f.c1 for f in fits])),
                               c2=float(np.mean([f.c2 for f in fits])))
    figure("filter_r_kohm", loop_filter.r / 1e3)
    figure("filter_c1_pf", loop_filter.c1 * 1e12)
    figure("filter_c2_pf", loop_filter.c2 * 1e12)
    return loop_filter


def check_behavioural(corner, curve, latency):
    """The behavioural divider against the exact count of its curve, and both drivers' delays."""
    vdd = corner.vdd
    text, release = accuracy_deck(corner, curve, latency, step_edge=40)
    (folder,) = run_together(corner, [("accuracy", text)])
    time, (vctrl, divided, div, ref) = waveforms(folder / "accuracy.dat", 4)
    expected = expected_edges(time, vctrl, curve.vctrl, curve.frequency, release, N_START, latency, 40, N_STEP)
    expected = expected[expected < time[-1] - PERIOD]
    found = []
    for wave in (divided, div):
        crossing = edges.crossings(time, wave, vdd / 2)
        crossing = crossing[crossing > release]
        if crossing.size < expected.size or expected.size < 50:
            raise BenchError(f"the behavioural check gave {crossing.size} edges against {expected.size}")
        found.append(crossing[:expected.size])
    worst = float(np.max(np.abs(found[0] - expected)))
    figure("behavioural_edge_error_ps", worst * 1e12, 2)
    if worst > BEHAVIOURAL_TOLERANCE:
        raise BenchError(f"the behavioural divider is {worst * 1e12:.1f} ps off its exact count")

    # The driver's delay follows its input's slope, which follows the divided frequency.
    delays = found[1] - found[0]
    spread = float(np.ptp(delays))
    figure("div_driver_delay_ps", np.median(delays) * 1e12, 1)
    figure("div_driver_spread_ps", spread * 1e12, 2)
    if spread > DRIVER_SPREAD:
        raise BenchError(f"the driven divided edges spread by {spread * 1e12:.1f} ps")
    reference_edges = edges.crossings(time, ref, vdd / 2)
    cycles = np.round((reference_edges - reference_edge(0)) / PERIOD)
    ref_delay = float(np.median(reference_edges - reference_edge(cycles)))
    figure("ref_driver_delay_ps", ref_delay * 1e12, 1)
    return float(np.median(delays)), ref_delay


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
    vdd = corner.vdd
    loop_text = split_loop(corner.netlist.read_text())

    # Preset point and the band's curve
    curve = preset_point(corner, N_START * F_REF)
    v_start = curve.vctrl_for(N_START * F_REF)
    figure("band", curve.band, 0)
    figure("vctrl_preset_v", v_start)
    figure("vctrl_step_v", curve.vctrl_for(N_STEP * F_REF))
    figure("kvco_mhz_per_v", curve.gain_at(v_start) / 1e6, 1)
    stage("preset")

    latency, pump, loop_filter = measure_blocks(corner, loop_text, curve)
    div_delay, ref_delay = check_behavioural(corner, curve, latency)
    stage("blocks")
    line_delay = latency - div_delay
    if line_delay <= 0:
        raise BenchError(f"the dividers' latency {latency * 1e9:.2f} ns is shorter than the bench driver's")

    # Both settling runs at once, each first divided edge timed against the
    # reference edge at the PFD
    first_reference = reference_edge(RELEASE_CYCLE)
    second_reference = first_reference + PERIOD
    pfd_release = first_reference + CLOCK_TO_OUTPUT
    phase_release = first_reference + ref_delay + PHASE_ERROR - latency
    divide_release = first_reference + ref_delay - latency
    icp = (pump.up + pump.down) / 2
    charge_limit = settling_charge(SETTLED_AGREEMENT, edges.LOCK_COUNT, icp)
    phase_shortest = second_reference + (PHASE_CYCLES + 0.5) * PERIOD
    divide_shortest = second_reference + (DIVIDE_CYCLES + 0.5) * PERIOD
    phase_settle = (phase_shortest, charge_limit, loop_filter)
    divide_settle = (divide_shortest, charge_limit, loop_filter)
    phase_stop = second_reference + (PHASE_LIMIT + 0.5) * PERIOD
    divide_stop = second_reference + (DIVIDE_LIMIT + 0.5) * PERIOD
    phase_folder, divide_folder = run_together(corner, [
        ("phase", settling_deck(corner, loop_text, curve, "phase", phase_release, phase_stop, line_delay,
                                settle=phase_settle)),
        ("divide", settling_deck(corner, loop_text, curve, "divide", divide_release, divide_stop, line_delay,
                                 STEP_EDGE, settle=divide_settle)),
    ])
    stage("runs")
    names = ("ref", "div", "vctrl", "c1", "lock_ok", "up", "dn")
    phase = Transient(phase_folder / "phase.dat", names, vdd, phase_release, second_reference)
    divide = Transient(divide_folder / "divide.dat", names, vdd, divide_release, second_reference)

    # Phase step, lock from the 1 ns error
    figure("initial_error_ps", phase.errors.error[0] * 1e12, 1)
    found = edges.lock(phase.errors.time, phase.errors.error)
    phase_locked = found is not None and found.holds
    if found is not None:
        figure("phase_lock_us", (found.flag_time - pfd_release) * 1e6)

    # Divide step, relock after N goes from 16 to 17
    step_time = divide.divided_edges[STEP_EDGE - 1]
    after = divide.errors.time >= step_time
    found = edges.lock(divide.errors.time[after], divide.errors.error[after])
    divide_locked = found is not None and found.holds
    if found is not None:
        figure("relock_after_step_us", (found.flag_time - step_time) * 1e6)

    # Static phase error and spur over each run's last 20 periods, which must
    # be locked and settled, so that their mean and balance agree. Either may
    # lie nearer the settled error, so the larger of the two is read.
    tails = []
    for name, record in (("n16", phase), ("n17", divide)):
        tail = record.tail()
        level_v = float(np.mean(record.wave["vctrl"][tail]))
        tone = spur.reference_spur(record.time[tail], record.wave["vctrl"][tail], F_REF, curve.gain_at(level_v))
        figure(f"settled_{name}_cycles", record.errors.error.size - 1, 0)
        figure(f"phase_error_{name}_balance_ps", record.balance(loop_filter, icp) * 1e12, 2)
        figure(f"phase_error_{name}_tail_mean_ps", record.tail_mean() * 1e12, 2)
        figure(f"spur_{name}_dbc", tone.reference_dbc, 1)
        figure(f"vctrl_locked_{name}_v", level_v)
        try:
            settled = record.settled(loop_filter, icp)
        except edges.MeasurementError as error:
            print(f"{name} run not settled: {error}", file=sys.stderr)
            continue
        tails.append((max(abs(settled.mean), abs(settled.balance)), tone.reference_dbc))
    if len(tails) == 2:
        figure("phase_error_ps", max(error for error, _ in tails) * 1e12, 2)
        figure("spur_dbc", max(tone for _, tone in tails), 1)

    figure("phase_locked", int(phase_locked), 0)
    figure("divide_locked", int(divide_locked), 0)

    in_reset = [record.wave["lock_ok"][record.time < pfd_release] for record in (phase, divide)]
    figure("lock_ok_in_reset_v", max(float(np.max(values)) for values in in_reset))

    # Model against the settling runs, with the PFD's reset overlap from the
    # phase run's tail. The comparison keeps to each run's shortest length.
    tail = phase.tail()
    widths = both_high_widths(phase.time[tail], phase.wave["up"][tail], phase.wave["dn"][tail], vdd / 2)
    figure("reset_ps", float(np.mean(widths)) * 1e12, 1)
    pump = model.Pump(up=pump.up, down=pump.down, reset=float(np.mean(widths)))
    gain = model.TabulatedGain(tuple(curve.vctrl), tuple(curve.frequency))
    compared = []
    try:
        run = model.simulate(PHASE_CYCLES, gain, N_START, v_start, offset=phase.errors.error[0],
                             loop_filter=loop_filter, pump=pump)
        count = min(run.phase_error.size, np.count_nonzero(phase.divided_edges < phase_shortest))
        transistor = phase_response(phase.errors.time[:count], phase.errors.error[:count])
        predicted = phase_response(run.error_time[:count], run.phase_error[:count])
        step_figures("phase_step", transistor)
        step_figures("model_phase_step", predicted)
        compared.append((predicted, transistor))
    except edges.MeasurementError as error:
        print(f"phase step not compared: {error}", file=sys.stderr)
    try:
        run = model.simulate(DIVIDE_CYCLES, gain, lambda cycle: N_START if cycle < STEP_EDGE else N_STEP,
                             v_start, offset=divide.errors.error[0], loop_filter=loop_filter, pump=pump)
        count = min(run.divided_edges.size, np.count_nonzero(divide.divided_edges < divide_shortest))
        transistor = divide_response(divide.divided_edges[:count], STEP_EDGE)
        predicted = divide_response(run.divided_edges[:count], STEP_EDGE)
        step_figures("divide_step", transistor)
        step_figures("model_divide_step", predicted)
        compared.append((predicted, transistor))
    except edges.MeasurementError as error:
        print(f"divide step not compared: {error}", file=sys.stderr)
    if len(compared) == 2:
        settle, _ = worst_relative_error((m.settling_time, t.settling_time) for m, t in compared)
        overshoot, _ = worst_relative_error((m.overshoot, t.overshoot) for m, t in compared)
        figure("settle_error_pct", settle * 100, 1)
        figure("overshoot_error_pct", overshoot * 100, 1)
    # The bench fails once every other figure is out.
    if len(tails) != 2:
        raise BenchError(f"{2 - len(tails)} settling runs did not settle within their limits of "
                         f"{PHASE_LIMIT} and {DIVIDE_LIMIT} cycles")


if __name__ == "__main__":
    bench(main, "loop")

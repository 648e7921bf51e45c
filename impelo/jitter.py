"""Random jitter estimate from the ring's impulse sensitivity, .noise and the closed loop."""

import json
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from impelo.closedloop import FIXTURE, bits, level
from impelo.edges import MeasurementError, checked_series, check_increasing, crossings
from impelo.model import Filter, Pump, sampled_loop_gain
from impelo.spice import BenchError, deck, run, table

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)
OFFSETS = np.logspace(3, np.log10(50e6), 121)

NODES = ("ring1", "ring2", "ring3")
KICKS_PER_NODE = 16
KICK_CHARGE = 1e-15  # small against a node's swing charge, so the response stays linear
# 100 steps a cycle at reltol 1e-3 keep each node's ISF rms within 1.1% of 200 steps at 1e-4,
# and the total within 0.1 ps, at about 60% of the CPU.
STEPS_PER_CYCLE = 100
KICK_STEPS = 4  # triangle base, in time steps
# A node's kicks come 14.618 cycles apart, so its phases step by the golden fraction and spread
# evenly over the cycle for any count.
KICK_SPACING = (14 + (np.sqrt(5) - 1) / 2) / 3
MAX_GAP = 0.15  # cycles between neighbouring kick phases of a node
SETTLE_CYCLES = 2  # after a kick, before its edges count
# The off bank plates settle within about 40 ns of the ring's start from its
# operating point, and until they have the period creeps faster than the fit
# around each kick follows, so the ring runs this long before the first kick.
START_CYCLES = 80
LEAD_CYCLES = 6  # before the first kick, in the fit
POINTS = 32  # frozen points over one cycle
RAILS = ("pbias", "nbias")
NOISE_SWEEP = "dec 5 1e3 4e9"
ICP_CODE = 1

# Neither the reference nor the dividers are simulated for noise.
REFERENCE = ("assumed reference: -140 dBc/Hz at 10 kHz falling 20 dB a decade to a -155 dBc/Hz floor, "
             "at the reference; assumed divider: a flat -150 dBc/Hz at the divided output; "
             "both multiplied by N squared inside the loop")


def reference_dbc(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return 10 * np.log10(10 ** -15.5 + 10 ** -14 * (1e4 / frequency) ** 2)


def divider_dbc(frequency):
    return np.full_like(np.asarray(frequency, dtype=float), -150.0)


@dataclass
class Loop:
    filter: Filter  # R, C1, C2
    icp: float  # A
    kvco: float  # Hz/V
    divide: int
    f_ref: float  # Hz
    band: int
    vctrl: float  # V, the locked point in that band
    latency: float = 0.0  # s, from a reference edge to the pump's response
    reset: float = Pump().reset  # s, the PFD's reset pulse, both sources on


@dataclass
class Estimate:
    total_ps: float
    shares: dict  # source to rms ps
    cpu_s: float
    reference: str
    frequency: np.ndarray
    spectra: dict  # source to one-sided phase noise in dBc/Hz at the output
    carrier: float
    isf: dict = field(default_factory=dict)  # node to (rms, mean) in rad/C
    rail_gains: dict = field(default_factory=dict)  # rail to Hz/V
    ring_kvco: float = float("nan")  # Hz/V, through the rails
    free_running_1mhz_dbc: float = float("nan")

    def save(self, path, run_name):
        """The spectra and figures as JSON, for the phase-noise plot."""
        data = {"run": run_name, "total_ps": self.total_ps, "shares": self.shares,
                "cpu_s": self.cpu_s, "reference": self.reference, "carrier": self.carrier,
                "frequency": list(map(float, self.frequency)),
                "spectra": {name: list(map(float, values)) for name, values in self.spectra.items()},
                "isf": self.isf, "rail_gains": self.rail_gains, "ring_kvco": self.ring_kvco,
                "free_running_1mhz_dbc": self.free_running_1mhz_dbc}
        Path(path).write_text(json.dumps(data, indent=1))


# Integration

def integrated_jitter(frequency, phase_noise_dbc, carrier, band=BAND):
    """RMS jitter in seconds of a one-sided phase-noise profile over the band.

    Each interval is integrated as the power law through its ends, which is
    exact for flat and sloped profiles on a coarse log grid.
    """
    frequency = checked_series(frequency, "frequency")
    level_dbc = checked_series(phase_noise_dbc, "phase noise")
    if frequency.size != level_dbc.size:
        raise MeasurementError("frequency and phase noise differ in length")
    check_increasing(frequency, "frequency")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the profile spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not the band {low:.3g} to {high:.3g} Hz")
    if carrier <= 0:
        raise MeasurementError("the carrier must be positive")
    log_f = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([np.log(low)], log_f[inside], [np.log(high)]))
    power = np.interp(grid, log_f, level_dbc * np.log(10) / 10)
    f1, f2 = np.exp(grid[:-1]), np.exp(grid[1:])
    y1 = np.exp(power[:-1])
    slope = np.diff(power) / np.diff(grid)
    ratio = f2 / f1
    flat = np.abs(slope + 1) < 1e-9
    safe = np.where(flat, 0.0, slope + 1)
    area = np.where(flat, y1 * f1 * np.log(ratio),
                    y1 * f1 * (ratio ** safe - 1) / np.where(flat, 1.0, safe))
    # L is single sideband, so the phase variance is twice its integral.
    variance = 2 * float(np.sum(area))
    return np.sqrt(variance) / (2 * np.pi * carrier)


def to_dbc(phase_spectrum):
    """One-sided phase spectrum in rad^2/Hz to single-sideband dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_spectrum, dtype=float) / 2, 1e-300))


# Loop shaping

def open_loop(frequency, loop):
    """The exact sampled loop gain, with the dividers' latency."""
    return sampled_loop_gain(np.asarray(frequency, dtype=float), loop.filter, loop.icp, loop.kvco, loop.divide,
                             loop.f_ref, loop.latency)


def low_pass(frequency, loop):
    """|N G/(1+G)|^2, from the reference or divider phase to the output phase."""
    gain = open_loop(frequency, loop)
    return np.abs(loop.divide * gain / (1 + gain)) ** 2


def high_pass(frequency, loop):
    """|1/(1+G)|^2, from the free-running oscillator's phase to the output phase."""
    return np.abs(1 / (1 + open_loop(frequency, loop))) ** 2


def resistor_to_vctrl(frequency, loop_filter):
    """|vctrl / vR|^2 for the resistor's noise voltage, with the pump as a current source."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    f = loop_filter
    return np.abs(f.c1 / (s * f.r * f.c1 * f.c2 + f.c1 + f.c2)) ** 2


def output_spectra(frequency, loop, sources, temperature):
    """One-sided output phase spectra in rad^2/Hz by source.

    sources holds the free-running ring spectra (rad^2/Hz), the ring's
    frequency noise from its starve rails (Hz^2/Hz) and the pump's on-state
    current noise (A^2/Hz), each on the frequency grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    shaping = high_pass(frequency, loop)
    passing = low_pass(frequency, loop)
    vco = loop.kvco ** 2 / frequency ** 2
    duty = loop.reset * loop.f_ref
    kelvin = temperature + 273.15
    return {
        "ring_white": sources["ring_white"] * shaping,
        "ring_flicker": sources["ring_flicker"] * shaping,
        "ring_bias": sources["rail_frequency"] / frequency ** 2 * shaping,
        "pump": sources["pump_on"] * duty * (2 * np.pi / loop.icp) ** 2 * passing,
        "filter_resistor": (4 * BOLTZMANN * kelvin * loop.filter.r
                            * resistor_to_vctrl(frequency, loop.filter) * vco * shaping),
        "divider": 2 * 10 ** (divider_dbc(frequency) / 10) * passing,
        "reference": 2 * 10 ** (reference_dbc(frequency) / 10) * passing,
    }


def combine(frequency, spectra, carrier, band=BAND):
    """Total rms jitter and each source's share in ps, whose squares add up."""
    shares = {name: integrated_jitter(frequency, to_dbc(values), carrier, band) * 1e12
              for name, values in spectra.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return total, shares


# Impulse sensitivity

@dataclass
class Kicks:
    phase: np.ndarray  # cycles after a rising ring1 crossing
    node: np.ndarray  # index into NODES
    sensitivity: np.ndarray  # rad/C, positive when the kick advances the phase
    period: float  # median local period
    last_edges: np.ndarray  # the ring1 edge before each kick


def kick_response(edges, kick_times, kick_nodes, charge, width, settle_cycles=SETTLE_CYCLES):
    """Settled phase shift of each kick from the edge times of one node.

    The settled edges on either side of a kick, which skip the first
    settle_cycles after the kick before, are fitted as one local period, its
    drift and two offsets, because the ring's period still creeps by a few
    tenths of a percent as its bias settles. A kick's sensitivity is the step in offset,
    as phase, over its charge.
    """
    edges = checked_series(edges, "edges", minimum=4)
    check_increasing(edges, "edges")
    kick_times = checked_series(kick_times, "kick times", minimum=1)
    check_increasing(kick_times, "kick times")
    if len(kick_nodes) != kick_times.size:
        raise MeasurementError("one node a kick is needed")
    period = float(np.median(np.diff(edges)))
    bounds = np.concatenate(([kick_times[0] - LEAD_CYCLES * period],
                             kick_times + width + settle_cycles * period))
    ends = np.concatenate((kick_times, [np.inf]))
    index = np.arange(edges.size)
    stretches = []
    for stretch, (start, stop) in enumerate(zip(bounds, ends)):
        chosen = index[(edges > start) & (edges < stop)]
        if chosen.size < 2:
            raise MeasurementError(f"stretch {stretch} holds {chosen.size} settled edges")
        stretches.append(chosen)

    shift, local, residual = [], [], []
    for before, after in zip(stretches[:-1], stretches[1:]):
        rows = np.concatenate((before, after))
        count = rows - before[-1]
        design = np.column_stack((count, count ** 2, np.r_[np.ones(before.size), np.zeros(after.size)],
                                  np.r_[np.zeros(before.size), np.ones(after.size)]))
        solution, *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
        local.append(solution[0])
        shift.append(solution[3] - solution[2])
        residual.append(np.max(np.abs(design @ solution - edges[rows])))
    shift, local = np.array(shift), np.array(local)
    if max(residual) > 0.02 * np.max(np.abs(shift)):
        raise MeasurementError(f"edges stray {max(residual) * 1e12:.4f} ps from a steady local "
                               f"period, against kicks of up to {np.max(np.abs(shift)) * 1e12:.3f} ps")

    # Phase from the last edge before each kick
    centre = kick_times + width / 2
    last = np.searchsorted(edges, centre) - 1
    if np.any(last < 0):
        raise MeasurementError("a kick comes before the first edge")
    phase = np.mod((centre - edges[last]) / local, 1.0)
    sensitivity = -2 * np.pi * shift / local / charge
    return Kicks(phase=phase, node=np.asarray(kick_nodes), sensitivity=sensitivity,
                 period=float(np.median(local)), last_edges=edges[last])


def largest_gap(phase):
    """The widest stretch of the cycle, in cycles, that holds no kick."""
    ordered = np.sort(np.mod(phase, 1.0))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1])))))


def cycle_average(phase, values):
    """Mean over one cycle of samples at scattered phases, by the periodic trapezoid rule."""
    order = np.argsort(phase)
    x = np.concatenate((phase[order], [phase[order][0] + 1]))
    y = np.concatenate((values[order], [values[order][0]]))
    return float(np.trapezoid(y, x))


def at_phase(kicks, node, phase):
    """The node's sensitivity at given phases, interpolated round the cycle."""
    chosen = kicks.node == node
    if np.count_nonzero(chosen) < 4:
        raise MeasurementError(f"node {node} has fewer than four kicks")
    return np.interp(phase, kicks.phase[chosen], kicks.sensitivity[chosen], period=1.0)


def rail_gain(kicks, conductance):
    """The ring's frequency change per volt on a starve rail, in Hz/V.

    conductance[k][j] is the current the rail pushes into node k per volt at
    frozen point j. A steady current i into a node moves the phase at the
    cycle mean of h i, so the frequency moves by the cycle mean of the sum
    over the nodes of h g, over 2 pi.
    """
    points = len(conductance[0])
    phase = np.arange(points) / points
    total = sum(np.mean(at_phase(kicks, node, phase) * np.asarray(conductance[node]))
                for node in range(len(NODES)))
    return float(total / (2 * np.pi))


# Device noise at the frozen points

def noise_table(path, minimum=10):
    """Frequency and one-sided density from a wrdata noise file; any flaw fails."""
    data = table(path, 2)
    if data.shape[0] < minimum:
        raise BenchError(f"{path} has {data.shape[0]} rows, expected at least {minimum}")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} holds a frequency that is not usable")
    if np.any(data[:, 1] < 0):
        raise BenchError(f"{path} holds a negative noise density")
    return data[:, 0], data[:, 1] ** 2


def log_interp(frequency, table_frequency, density):
    if frequency.min() < table_frequency[0] or frequency.max() > table_frequency[-1]:
        raise BenchError("the noise sweep does not cover the frequencies asked for")
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency),
                            np.log(np.maximum(density, 1e-60))))


def split_noise(table_frequency, density, carrier, offsets):
    """White density at the carrier and flicker excess at the offsets.

    The white part seen near the carrier and its harmonics is read at the
    carrier. The flicker part is what rises above the lowest density below a
    quarter of the carrier.
    """
    white = float(log_interp(np.array([carrier]), table_frequency, density)[0])
    floor = float(np.min(density[table_frequency <= carrier / 4]))
    flicker = np.maximum(log_interp(offsets, table_frequency, density) - floor, 0.0)
    return white, flicker


def ring_spectra(offsets, kicks, white, flicker):
    """Free-running one-sided phase spectra (rad^2/Hz), white and flicker.

    white[k][j] and flicker[k][j] are node k's current noise at frozen point j,
    evenly spread over the cycle. The noise is cyclostationary, so the white
    part weighs h^2 S over the cycle and the flicker part the cycle mean of
    h sqrt(S), which is the ISF's mean when S is steady.
    """
    points = len(white[0])
    phase = np.arange(points) / points
    omega = 2 * np.pi * offsets
    white_sum = 0.0
    flicker_sum = np.zeros_like(offsets)
    for node in range(len(NODES)):
        h = at_phase(kicks, node, phase)
        white_sum += np.mean(h ** 2 * np.asarray(white[node]))
        root = np.sqrt(np.asarray(flicker[node]))  # points by offsets
        flicker_sum += np.mean(h[:, None] * root, axis=0) ** 2
    return white_sum / omega ** 2, flicker_sum / omega ** 2


# Decks

def _common(corner, loop, vctrl_line):
    vdd = corner.vdd
    text = FIXTURE + f"""
.global ring1 ring2 ring3 pbias nbias
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp_load iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{vctrl_line}
{level("stby", 0, vdd)}"""
    for bit, value in enumerate(bits(loop.band, 3)):
        text += level(f"band{bit}", value, vdd)
    text += """
xvco vdd vss vctrl band0 band1 band2 stby ivco_ref vco_out vco
xpresc vdd vss vco_out vss vdd prescaled presc
xclkbuf vdd vss vco_out clk_adc clkbuf
xadc clk_adc vss bench_adc_load
"""
    return text


def kick_plan(period):
    """Kick start times, nodes, width and the run's stop and step, for the ring's period."""
    step = period / STEPS_PER_CYCLE
    width = KICK_STEPS * step
    count = KICKS_PER_NODE * len(NODES)
    times = (START_CYCLES + KICK_SPACING * np.arange(count)) * period
    nodes = np.arange(count) % len(NODES)
    stop = times[-1] + (KICK_SPACING + 1) * period
    return times, nodes, width, stop, step


def kick_deck(corner, loop, period):
    times, nodes, width, stop, step = kick_plan(period)
    peak = 2 * KICK_CHARGE / width
    body = _common(corner, loop, f"vvctrl vctrl 0 dc {loop.vctrl:.4f}")
    for node, name in enumerate(NODES):
        points = ["0 0"]
        for start in times[nodes == node]:
            points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.4e}", f"{start + width:.6e} 0"]
        body += f"ikick{node + 1} 0 {name} pwl({' '.join(points)})\n"
    body += f"""
.ic v(ring1)=0 v(ring2)={corner.vdd} v(ring3)=0
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata kicks.dat v(ring1) v(ring2) v(ring3) v(pbias) v(nbias)
.endc
"""
    return deck(corner, "ring impulse sensitivity", body)


def frozen_deck(corner, loop, levels):
    """Every ring node and both starve rails held at each frozen point.

    Each node's current is sensed for its noise and for its gain from each
    rail.
    """
    body = _common(corner, loop, f"vvctrl vctrl 0 dc {loop.vctrl:.4f}")
    names = list(NODES) + ["pbias", "nbias"]
    for name, value in zip(names, levels[0]):
        body += f"vhold_{name} {name} 0 dc {value:.5f}{' ac 1' if name in NODES else ''}\n"
    for name in NODES:
        body += f"hsense_{name} sense_{name} 0 vhold_{name} 1\n"
    # KLU breaks .noise, so this deck keeps Sparse.
    body += ".options sparse\n.control\nset num_threads=1\n"
    for point, values in enumerate(levels):
        for name, value in zip(names, values):
            body += f"alter vhold_{name} dc = {value:.5f}\n"
        for name in NODES:
            body += (f"noise v(sense_{name}) vhold_{name} {NOISE_SWEEP}\nsetplot noise1\n"
                     f"wrdata noise_{name}_{point}.dat onoise_spectrum\ndestroy all\n")
        # Each rail alone drives the held nodes, at a frequency low enough to count as DC.
        body += "".join(f"alter vhold_{name} acmag = 0\n" for name in NODES)
        for rail in RAILS:
            currents = " ".join(f"real(i(vhold_{name}))" for name in NODES)
            body += (f"alter vhold_{rail} acmag = 1\nac lin 1 1e3 1e3\n"
                     f"wrdata rail_{rail}_{point}.dat {currents}\ndestroy all\n"
                     f"alter vhold_{rail} acmag = 0\n")
        body += "".join(f"alter vhold_{name} acmag = 1\n" for name in NODES)
    body += ".endc\n"
    return deck(corner, "ring current noise at frozen points", body)


def bias_deck(corner, loop, levels, gains):
    """The ring's frequency noise from both starve rails, with the ring nodes held.

    A controlled source weighs each rail by its gain in Hz/V, so the noise of
    the two rails adds with its correlation.
    """
    body = _common(corner, loop, f"vvctrl vctrl 0 dc {loop.vctrl:.4f} ac 1")
    for name, value in zip(NODES, levels[0]):
        body += f"vhold_{name} {name} 0 dc {value:.5f}\n"
    pbias, nbias = (gains[rail] for rail in RAILS)
    body += f"""efrequency frequency 0 poly(2) pbias 0 nbias 0 0 {pbias:.6e} {nbias:.6e}
.options sparse
.control
set num_threads=1
noise v(frequency) vvctrl {NOISE_SWEEP}
setplot noise1
wrdata noise_bias.dat onoise_spectrum
wrdata gain_bias.dat inoise_spectrum
.endc
"""
    return deck(corner, "starve bias noise referred to vctrl", body)


def pump_deck(corner, loop):
    """The pump with both sources on into a held vctrl, its output current sensed."""
    vdd = corner.vdd
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xvco_load ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreference ref 0 dc 0
vstby stby 0 dc 0
vpreset preset 0 dc 0
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc {vdd}
vdnb dnb 0 dc 0
"""
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += f"vicp{bit} icp{bit} 0 dc {vdd if value else 0}\n"
    body += f"""
xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1 vref cp
vhold vctrl 0 dc {loop.vctrl:.4f} ac 1
vhold_c1 c1 0 dc {loop.vctrl:.4f}
hsense sense 0 vhold 1
.options sparse
.control
set num_threads=1
noise v(sense) vhold {NOISE_SWEEP}
setplot noise1
wrdata noise_pump.dat onoise_spectrum
.endc
"""
    return deck(corner, "pump current noise with both sources on", body, above=["cp.spice"])


def free_deck(corner, loop, vctrl, cycles):
    """The ring running free at a held vctrl, for its frequency."""
    period = 1 / (loop.divide * loop.f_ref)
    step = period / STEPS_PER_CYCLE
    body = _common(corner, loop, f"vvctrl vctrl 0 dc {vctrl:.4f}")
    body += f"""
.ic v(ring1)=0 v(ring2)={corner.vdd} v(ring3)=0
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran {step:.4e} {cycles * period:.4e} 0 {step:.4e}
wrdata free.dat v(ring1)
.endc
"""
    return deck(corner, "ring running free", body)


def ring_frequency(corner, loop, vctrl, cycles):
    """The ring's frequency from a free run in the corner's folder, after START_CYCLES."""
    run(corner, "free", free_deck(corner, loop, vctrl, cycles))
    data = table(corner.workdir / "free.dat", 2)
    edges = crossings(data[:, 0], data[:, 1], corner.vdd / 2)
    settled = edges[edges > START_CYCLES / (loop.divide * loop.f_ref)]
    if settled.size < (cycles - START_CYCLES) / 2:
        raise BenchError(f"the ring gives {settled.size} settled edges at {vctrl:.3f} V")
    return (settled.size - 1) / (settled[-1] - settled[0])


def ring_gain(corner, directory, loop, step=0.02, cycles=60):
    """The ring's Kvco in Hz/V and its frequency at the loop's band and vctrl, from two free runs."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    corner = type(corner)(**{**corner.__dict__, "workdir": directory})
    low, high = (ring_frequency(corner, loop, vctrl, cycles)
                 for vctrl in (loop.vctrl - step, loop.vctrl + step))
    return (high - low) / (2 * step), (low + high) / 2


def frozen_levels(time, waves, kicks):
    """Node levels at POINTS phases of the last whole cycle before the first kick."""
    period = kicks.period
    start = kicks.last_edges[0] - period
    if start < time[0] + 5 * period:
        raise BenchError("no settled cycle before the first kick")
    moments = start + np.arange(POINTS) / POINTS * period
    return np.array([[np.interp(t, time, wave) for wave in waves] for t in moments])


def sample_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class Sources:
    """The free-running ring's and the pump's noise, before the loop shapes them."""

    spectra: dict  # ring_white and ring_flicker in rad^2/Hz, rail_frequency in Hz^2/Hz, pump_on in A^2/Hz
    carrier: float
    cpu_s: float
    isf: dict
    rail_gains: dict
    ring_kvco: float
    free_running_1mhz_dbc: float


def measure_sources(corner, directory, loop):
    """The ring's impulse sensitivity, its noise at frozen points, its rails' noise and the pump's."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    corner = type(corner)(**{**corner.__dict__, "workdir": directory})
    started = sample_cpu()
    carrier = loop.divide * loop.f_ref

    # Ring period, so the kicks spread over the cycle
    frequency = ring_frequency(corner, loop, loop.vctrl, START_CYCLES + 20)
    if abs(frequency / carrier - 1) > 0.1:
        raise BenchError(f"the ring runs at {frequency / 1e6:.1f} MHz, more than 10% "
                         f"from {carrier / 1e6:.1f} MHz at band {loop.band} and {loop.vctrl:.3f} V")

    # Kicks
    run(corner, "kicks", kick_deck(corner, loop, 1 / frequency))
    data = table(directory / "kicks.dat", 10)
    time = data[:, 0]
    waves = [data[:, 2 * k + 1] for k in range(5)]
    times, nodes, width, _, _ = kick_plan(1 / frequency)
    try:
        edges = crossings(time, waves[0], corner.vdd / 2)
        kicks = kick_response(edges, times, nodes, KICK_CHARGE, width)
    except MeasurementError as error:
        raise BenchError(f"impulse sensitivity at {corner.name}: {error}") from error
    for node, name in enumerate(NODES):
        gap = largest_gap(kicks.phase[kicks.node == node])
        if gap > MAX_GAP:
            raise BenchError(f"the kicks on {name} leave {gap:.2f} of a cycle unsampled")

    # Frozen points and the pump
    levels = frozen_levels(time, waves, kicks)
    run(corner, "frozen", frozen_deck(corner, loop, levels))
    gains = {}
    for rail in RAILS:
        conductance = np.zeros((len(NODES), POINTS))
        for point in range(POINTS):
            data = table(directory / f"rail_{rail}_{point}.dat", 2 * len(NODES))
            conductance[:, point] = data[0, 1::2]
        gains[rail] = rail_gain(kicks, conductance)
    run(corner, "bias", bias_deck(corner, loop, levels, gains))
    run(corner, "pump", pump_deck(corner, loop))

    white = [[0.0] * POINTS for _ in NODES]
    flicker = [[None] * POINTS for _ in NODES]
    for node, name in enumerate(NODES):
        for point in range(POINTS):
            frequency, density = noise_table(directory / f"noise_{name}_{point}.dat")
            white[node][point], flicker[node][point] = split_noise(frequency, density, carrier,
                                                                   OFFSETS)
    ring_white, ring_flicker = ring_spectra(OFFSETS, kicks, white, flicker)
    frequency, density = noise_table(directory / "noise_bias.dat")
    rail_frequency = log_interp(OFFSETS, frequency, density)
    # The rails' gain from vctrl is the ring's own Kvco, a check on the rail gains.
    _, referred = noise_table(directory / "gain_bias.dat")
    low = frequency <= 1e6
    ring_kvco = float(np.median(np.sqrt(density[low] / referred[low])))
    if not 0.5 < ring_kvco / loop.kvco < 2:
        raise BenchError(f"the rail gains give a Kvco of {ring_kvco / 1e6:.0f} MHz/V against the "
                         f"loop's {loop.kvco / 1e6:.0f} MHz/V")
    frequency, density = noise_table(directory / "noise_pump.dat")
    pump_on = log_interp(OFFSETS, frequency, density)

    sources = {"ring_white": ring_white, "ring_flicker": ring_flicker,
               "rail_frequency": rail_frequency, "pump_on": pump_on}
    free = ring_white + ring_flicker + rail_frequency / OFFSETS ** 2
    isf = {name: (cycle_average(kicks.phase[kicks.node == k], kicks.sensitivity[kicks.node == k] ** 2)
                  ** 0.5,
                  cycle_average(kicks.phase[kicks.node == k], kicks.sensitivity[kicks.node == k]))
           for k, name in enumerate(NODES)}
    return Sources(spectra=sources, carrier=carrier, cpu_s=sample_cpu() - started, isf=isf, rail_gains=gains,
                   ring_kvco=ring_kvco, free_running_1mhz_dbc=float(np.interp(6.0, np.log10(OFFSETS), to_dbc(free))))


def shape(sources, loop, temperature):
    """The output's random jitter over BAND by source, from the sources through the loop."""
    spectra = output_spectra(OFFSETS, loop, sources.spectra, temperature)
    total, shares = combine(OFFSETS, spectra, sources.carrier)
    return Estimate(total_ps=total, shares=shares, cpu_s=sources.cpu_s, reference=REFERENCE, frequency=OFFSETS,
                    spectra={name: to_dbc(values) for name, values in spectra.items()}, carrier=sources.carrier,
                    isf=sources.isf, rail_gains=sources.rail_gains, ring_kvco=sources.ring_kvco,
                    free_running_1mhz_dbc=sources.free_running_1mhz_dbc)


def estimate(corner, directory, loop):
    """The output's random jitter estimate over BAND, by source."""
    return shape(measure_sources(corner, directory, loop), loop, corner.temp)

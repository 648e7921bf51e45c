"""Sampled loop model and loop gain of the charge-pump PLL."""

import math
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np

from impelo.edges import lock, phase_errors

F_REF = 50e6


@dataclass(frozen=True)
class Filter:
    """R in series with C1, C2 across, from vctrl to ground."""

    r: float
    c1: float
    c2: float  # every capacitance on vctrl, parasitics included

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def series(self):
        return self.c1 * self.c2 / self.total

    @property
    def zero(self):
        return 1 / (self.r * self.c1)

    @property
    def pole(self):
        return 1 / (self.r * self.series)

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * self.total * (1 + s * self.r * self.series))


# Loop at N = 15, Icp = 50 uA and Kvco = 250 MHz/V. circuits/lpf.spice draws
# this filter less the estimated load of pump, scf and oscillator on vctrl.
ICP = 50e-6
KVCO = 250e6
DIVIDE = 15
FILTER = Filter(r=15.7e3, c1=25.85e-12, c2=1.035e-12)


def size_filter(crossover, icp, kvco, divide, ratio):
    """R, C1, C2 whose crossover sits at the peak of the filter's phase lead.

    With m = sqrt(1 + C1/C2) the zero is at crossover / m and the pole at
    crossover * m, and the loop gain Icp Kvco / (N (C1 + C2)) equals wc^2 / m.
    """
    wc = 2 * np.pi * crossover
    m = np.sqrt(1 + ratio)
    total = icp * kvco * m / (divide * wc**2)
    c2 = total / (1 + ratio)
    c1 = total - c2
    return Filter(r=m / (wc * c1), c1=c1, c2=c2)


# Loop gain

def loop_gain(frequency, loop_filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, f_ref=F_REF,
              hold=True):
    """Open-loop gain in phase, with the pump's sample-and-hold at the reference.

    Kvco is in Hz/V, so the 2 pi of the detector (Icp / 2 pi) and of the
    oscillator (2 pi Kvco) cancel.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = icp * loop_filter.impedance(s) * kvco / (divide * s)
    if hold:
        gain = gain * (1 - np.exp(-s / f_ref)) * f_ref / s
    return gain


@dataclass
class Margin:
    crossover: float
    phase_margin: float  # degrees


def margin(loop_filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, f_ref=F_REF, hold=True):
    """Crossover frequency and phase margin of the loop gain."""
    def magnitude(f):
        return abs(loop_gain(f, loop_filter, icp, kvco, divide, f_ref, hold))

    low, high = 1e3, f_ref / 2
    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError("the loop gain does not cross unity below half the reference")
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = np.sqrt(low * high)

    # The hold's phase is exactly -w T / 2 below the reference, where its sinc stays positive.
    lead = np.degrees(np.angle(loop_gain(crossover, loop_filter, icp, kvco, divide, f_ref,
                                         hold=False)))
    delay = 180 * crossover / f_ref if hold else 0.0
    return Margin(crossover=crossover, phase_margin=180 + lead - delay)


def sampled_loop_gain(frequency, loop_filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, f_ref=F_REF,
                      latency=0.0):
    """Open-loop gain of the sampled loop at z = exp(j 2 pi f T), on the unit circle for a real f.

    Each period the pump delivers one charge packet, taken as an impulse at the
    reference edge, and the PFD samples the divided phase latency later than
    the oscillator makes it. The continuous loop's impulse response is
    g(t) = K / C (t + (tz - tp) (1 - exp(-t / tp))) with K = Icp Kvco / N, so
    the loop is T sum over k >= 1 of g(k T - latency) z^-k, summed in closed form.
    """
    period = 1 / f_ref
    if not 0 <= latency < period:
        raise ValueError("the latency must lie within one reference period")
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=complex) * period)
    gain = icp * kvco / (divide * loop_filter.total)
    tau_zero = loop_filter.r * loop_filter.c1
    tau_pole = loop_filter.r * loop_filter.series
    decay = np.exp(-period / tau_pole)
    step = 1 / (z - 1)
    ramp = z / (z - 1) ** 2
    relax = np.exp((latency - period) / tau_pole) / (z - decay)
    return period * gain * (period * ramp - latency * step + (tau_zero - tau_pole) * (step - relax))


def sampled_margin(loop_filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, f_ref=F_REF, latency=0.0):
    """Crossover and phase margin of the sampled loop gain, below half the reference."""
    def gain(f):
        return sampled_loop_gain(f, loop_filter, icp, kvco, divide, f_ref, latency)

    low, high = 1e3, 0.499 * f_ref
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError("the sampled loop gain does not cross unity below half the reference")
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    # The sampled gain starts near -180 degrees and its lead stays under 180, so
    # the principal angle needs no unwrapping.
    return Margin(crossover=crossover, phase_margin=180 + float(np.degrees(np.angle(gain(crossover)))))


# Filter response

@dataclass(frozen=True)
class FilterState:
    charge: float  # on C1 and C2 together
    across: float  # v(C2) - v(C1), the drop across R


def settle_state(loop_filter, vctrl):
    return FilterState(charge=loop_filter.total * vctrl, across=0.0)


def control_voltage(loop_filter, state):
    return (state.charge + loop_filter.c1 * state.across) / loop_filter.total


def advance(loop_filter, state, current, duration):
    """Exact response to a constant pump current.

    The total charge integrates the current, and the drop across R relaxes
    with tau = R C1 C2 / (C1 + C2) toward the level the current holds.
    """
    tau = loop_filter.r * loop_filter.series
    held = current * tau / loop_filter.c2
    decay = np.exp(-np.asarray(duration) / tau)
    return FilterState(charge=state.charge + current * duration,
                       across=held + (state.across - held) * decay)


# Oscillator

@dataclass(frozen=True)
class LinearGain:
    """Frequency rising by kvco Hz/V from f0 at v0, with a floor."""

    f0: float
    kvco: float
    v0: float = 0.0
    floor: float = 1e6

    def __call__(self, vctrl):
        return np.maximum(self.f0 + self.kvco * (np.asarray(vctrl) - self.v0), self.floor)

    def scalar(self, vctrl):
        return max(self.f0 + self.kvco * (vctrl - self.v0), self.floor)


@dataclass(frozen=True)
class TabulatedGain:
    """A measured band curve, held flat beyond its ends."""

    volts: tuple
    hertz: tuple
    points: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        object.__setattr__(self, "points", ([float(v) for v in self.volts], [float(f) for f in self.hertz]))

    def __call__(self, vctrl):
        return np.interp(vctrl, self.volts, self.hertz)

    def scalar(self, vctrl):
        """np.interp at one level, without its call overhead."""
        volts, hertz = self.points
        if vctrl <= volts[0]:
            return hertz[0]
        if vctrl >= volts[-1]:
            return hertz[-1]
        k = bisect_right(volts, vctrl)
        slope = (hertz[k] - hertz[k - 1]) / (volts[k] - volts[k - 1])
        return slope * (vctrl - volts[k - 1]) + hertz[k - 1]


# Loop transient

@dataclass(frozen=True)
class Pump:
    up: float = ICP
    down: float = ICP
    reset: float = 300e-12  # PFD reset delay, both sources on


@dataclass
class Run:
    reference_edges: np.ndarray
    divided_edges: np.ndarray
    error_time: np.ndarray
    phase_error: np.ndarray  # divided minus reference edge, positive when div lags
    vctrl: np.ndarray  # at each reference edge
    frequency: np.ndarray  # oscillator mean over each period, from its reference edge
    trace_time: np.ndarray
    trace_vctrl: np.ndarray


SUBSTEPS = 40


def simulate(periods, gain, divide, vctrl, offset=0.0, loop_filter=FILTER, pump=Pump(),
             f_ref=F_REF, across=0.0, kicks=()):
    """Reference periods of the loop from vctrl, with the first divided edge offset from t = 0.

    across starts the filter with that drop over R (vctrl above C1), and
    kicks[k] adds a charge to vctrl at reference edge k, on top of the pump.

    divide is N or a function giving N for each divided cycle, counted from 0.
    Events are reference edges, divided edges and the end of the PFD reset.
    Between them the pump current is constant, the filter is exact and the
    oscillator phase is integrated on a grid of SUBSTEPS a period, taking the
    frequency as linear in time inside each step. The up pulse lasts the
    phase error plus the reset delay, and both sources run through the reset,
    which is where their mismatch enters. The pump sources are ideal and do
    not follow vctrl.
    """
    period = 1 / f_ref
    if not -period / 2 < offset < period / 2:
        raise ValueError("the starting offset must be within half a reference period")
    ratio = divide if callable(divide) else (lambda cycle: divide)
    step = period / SUBSTEPS
    frequency_at = getattr(gain, "scalar", None) or (lambda level: float(gain(level)))

    # The filter as in advance(), written out on floats because this loop runs
    # some ten thousand times a record.
    c1, c2, total = loop_filter.c1, loop_filter.c2, loop_filter.total
    tau = loop_filter.r * loop_filter.series
    step_decay = math.exp(-step / tau)

    # Start half a period early with the PFD idle and the divider due at offset
    time = -period / 2
    charge = total * vctrl - c1 * across
    kicks = [float(kick) for kick in kicks]
    phase = ratio(0) - frequency_at(vctrl) * (offset - time)
    target = float(ratio(0))
    frequency = frequency_at((charge + c1 * across) / total)
    cycle = 0
    up = down = False
    reset_at = None

    reference = np.arange(periods + 1) * period
    edge_times = reference.tolist()
    divided, sampled, cycles = [], [], []
    trace_time, trace_vctrl = [time], [vctrl]
    next_reference = 0

    while next_reference <= periods:
        current = pump.up * up - pump.down * down
        event = edge_times[next_reference] if reset_at is None else min(edge_times[next_reference], reset_at)
        held = current * tau / c2

        # Phase over the segment until the divider fires or the event comes
        crossed = None
        while time < event and crossed is None:
            span = min(step, event - time)
            decay = step_decay if span == step else math.exp(-span / tau)
            charge_ahead = charge + current * span
            across_ahead = held + (across - held) * decay
            f_start = frequency
            f_end = frequency_at((charge_ahead + c1 * across_ahead) / total)
            gained = (f_start + f_end) / 2 * span
            if phase + gained >= target:
                crossed = _time_to_phase(target - phase, f_start, f_end, span)
                span = crossed
                charge_ahead = charge + current * span
                across_ahead = held + (across - held) * math.exp(-span / tau)
                f_end = frequency_at((charge_ahead + c1 * across_ahead) / total)
                gained = target - phase
            time = event if crossed is None and span == event - time else time + span
            charge, across, phase, frequency = charge_ahead, across_ahead, phase + gained, f_end
            trace_time.append(time)
            trace_vctrl.append((charge + c1 * across) / total)

        if crossed is not None:
            divided.append(time)
            cycle += 1
            target += ratio(cycle)
            if not (up and down):
                down = True
        elif reset_at is not None and time >= reset_at:
            up = down = False
            reset_at = None
        else:
            if next_reference < len(kicks):
                kick = kicks[next_reference]
                charge += kick
                across += kick / c2
                frequency = frequency_at((charge + c1 * across) / total)
            sampled.append((charge + c1 * across) / total)
            cycles.append(phase)
            next_reference += 1
            if not (up and down):
                up = True

        # Edges that come while both are set are lost in the reset.
        if up and down and reset_at is None:
            reset_at = time + pump.reset

    divided = np.array([edge for edge in divided if edge <= reference[-1] + period / 2])
    errors = phase_errors(reference, divided)
    return Run(reference_edges=reference, divided_edges=divided, error_time=errors.time,
               phase_error=errors.error, vctrl=np.array(sampled), frequency=np.diff(cycles) / period,
               trace_time=np.array(trace_time), trace_vctrl=np.array(trace_vctrl))


def _time_to_phase(phase, f_start, f_end, span):
    """Time for the phase to advance by the given cycles with f linear over span."""
    slope = (f_end - f_start) / span
    if abs(slope) * span < 1e-9 * f_start:
        return phase / f_start
    # Root of phase = f_start t + slope t^2 / 2, written to avoid cancellation
    return 2 * phase / (f_start + np.sqrt(f_start**2 + 2 * slope * phase))


def locked_vctrl(gain, divide, f_ref=F_REF, low=0.0, high=1.8):
    """Control voltage at which the oscillator runs at N f_ref, by bisection."""
    target = divide * f_ref
    if not float(gain(low)) < target < float(gain(high)):
        raise ValueError("the band does not reach N times the reference")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if float(gain(middle)) < target else (low, middle)
    return (low + high) / 2


# Sequencer

# Reference edges of each step, as the logic counts them (tests/test_sequence.py
# holds these to an Icarus run of the RTL). rst_n comes out of its synchroniser on
# the second edge after it rises, between one and two periods later, and we take two.
RESET_SYNC = 2
BIAS_WAIT = 50
PRESET = 25
TRIALS = 3
TRIAL = 32
GAP = 2
FINAL = 64
# After the last count, one gap edge judges it, one raises done and one enters
# the release state, whose edge raises pfd_en and lets div_rst fall.
RELEASE = 3
# With the band override, preset falls on the edge that enters the release state,
# one edge before the release.
OVERRIDE_RELEASE = 1
# stby falls on the edge after the one that takes the write clearing standby.
SLEEP_EXIT = 1
CLAMP_WAIT = 10
# lock_ok passes two synchroniser flops and locked is a flop of its own, so locked
# rises three edges after the comparison that completes the clean run.
LOCK_FLAG = 3
# A start still unlocked this many edges after pfd_en rises is tried once more,
# cal_fail rises when the retry's timer runs out too, and acquisition then goes
# back to the search's code with no timer.
ACQUIRE_TIMER = 256
BANDS = 8
# pfd_en rises and div_rst falls this long after the reference edge.
CLOCK_TO_OUTPUT = 0.3e-9


# The retry steps one code against the sign of the divided count over the
# timer. The expiry reads the count through two flops, so it holds the divided
# edges up to two edges before the expiry, and a loop on frequency reads 253,
# or 254 when its divided edge leads.
COUNT_DELAY = 2
COUNT_LOW = ACQUIRE_TIMER - 3
COUNT_HIGH = ACQUIRE_TIMER - 2
# From the edge the timer ends to the retry's release, and from the retry's
# timer to the return to the search's code after cal_fail: preset, then one edge
RETRY_START = PRESET + OVERRIDE_RELEASE


def acquire_count(frequency, divide, delay, f_ref=F_REF):
    """Divided edges the timer's expiry reads, with the ring steady at frequency and its first
    divided cycle starting delay after the release edge."""
    return divided_count(frequency, divide, ACQUIRE_TIMER - COUNT_DELAY, delay, f_ref)


def retry_code(code, count):
    """Band code of the retry after a first start that ran out the timer with this count."""
    if count > COUNT_HIGH:
        return min(code + 1, BANDS - 1)
    if count < COUNT_LOW:
        return max(code - 1, 0)
    return code


def acquire_in_time(cycles):
    """Whether a lock flagged this many edges after the release keeps its start.

    The timer's expiry leaves out an edge on which the detector raises locked,
    so a lock on the timer's last edge is in time.
    """
    return cycles <= ACQUIRE_TIMER


def divided_count(frequency, divide, cycles, latency, f_ref=F_REF):
    """Divided edges within a count window opened by div_rst falling at its start."""
    span = cycles / f_ref - latency
    return max(int(np.floor(span * frequency / divide)), 0)


@dataclass
class Search:
    code: int
    trials: list  # (code, count) over 32 cycles
    finals: list  # (code, count) over 64 cycles
    end_code: bool  # ended at an end code still on the wrong side, with no neighbour counted

    @property
    def cycles(self):
        """Reference cycles from the reset's release to the edge that raises pfd_en and releases div_rst."""
        return (BIAS_WAIT + PRESET + len(self.trials) * (GAP + TRIAL) + len(self.finals) * (GAP + FINAL)
                + RELEASE)

    @property
    def start_cycles(self):
        """Reference edges from rst_n rising to the release."""
        return RESET_SYNC + self.cycles


# Reference edges from rst_n rising to the release with the band override, and
# from the write that clears standby to the release
OVERRIDE_START = RESET_SYNC + BIAS_WAIT + PRESET + OVERRIDE_RELEASE
WAKE_START = SLEEP_EXIT + CLAMP_WAIT


def band_search(frequencies, divide, latency, f_ref=F_REF):
    """Band code the sequencer keeps, from each band's frequency at the preset level.

    Higher codes run slower. Three trials set the code's bits from the top, a
    bit staying set while the count says too fast. The code found is counted
    over 64 cycles, then its neighbour on the side that count points to, and
    the count nearer 64 wins, the lower code on a tie. A found code already
    fast at 7 or slow at 0 ends the search there, with no neighbour counted.
    """
    if len(frequencies) != BANDS:
        raise ValueError(f"the search needs {BANDS} band frequencies")
    found, trials = 0, []
    for bit in reversed(range(TRIALS)):
        code = found | 1 << bit
        count = divided_count(frequencies[code], divide, TRIAL, latency, f_ref)
        trials.append((code, count))
        if count > TRIAL:
            found = code
    count = divided_count(frequencies[found], divide, FINAL, latency, f_ref)
    finals = [(found, count)]
    if count == FINAL:
        return Search(code=found, trials=trials, finals=finals, end_code=False)
    neighbour = found + 1 if count > FINAL else found - 1
    if not 0 <= neighbour < BANDS:
        return Search(code=found, trials=trials, finals=finals, end_code=True)
    finals.append((neighbour, divided_count(frequencies[neighbour], divide, FINAL, latency, f_ref)))
    kept, _ = min(finals, key=lambda item: (abs(item[1] - FINAL), item[0]))
    return Search(code=kept, trials=trials, finals=finals, end_code=False)


class NoLockError(ValueError):
    """The loop has not held lock by the end of the record, which bounds its lock time from below."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


@dataclass
class Acquire:
    lock_time: float  # from the start of the sequence, or the wake, to the lock flag
    initial_error: float
    run: Run


def acquire(gain, divide, vctrl, start_cycles, latency, phase=0.0, loop_filter=FILTER, pump=Pump(),
            f_ref=F_REF, across=0.0, kicks=(), periods=200):
    """Loop from its release until the logic flags lock after 20 consecutive edges within 100 ps.

    The release edge comes start_cycles after the sequence starts. div_rst
    falls just after it, so the first divided edge follows N oscillator
    cycles, the dividers' latency and phase of an oscillator cycle later,
    and the PFD, enabled on the same edge, first sees the next reference edge.
    locked rises LOCK_FLAG edges after the edge that completes the run.
    """
    period = 1 / f_ref
    oscillator = float(gain(vctrl))
    offset = CLOCK_TO_OUTPUT + (divide + phase) / oscillator + latency - period
    run = simulate(periods, gain, divide, vctrl, offset=offset, loop_filter=loop_filter, pump=pump,
                   f_ref=f_ref, across=across, kicks=kicks)
    found = lock(run.error_time, run.phase_error)
    if found is None or not found.holds:
        raise NoLockError(f"the loop does not hold lock within {periods} periods at N = {divide}",
                          bound=(start_cycles + 1 + LOCK_FLAG) * period + float(run.error_time[-1]))
    return Acquire(lock_time=(start_cycles + 1 + LOCK_FLAG) * period + found.flag_time, initial_error=offset,
                   run=run)


# Margin table

def margin_table(loop_filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, divides=range(12, 19),
                 spread=(1 / 1.4, 1.0, 1.4)):
    """Crossover and margin for every N with Kvco proportional to N, at each gain spread."""
    rows = []
    for n in divides:
        band_gain = kvco * n / divide
        for scale in spread:
            result = margin(loop_filter, icp * scale, band_gain, n)
            rows.append((n, band_gain, scale, result.crossover, result.phase_margin))
    return rows


if __name__ == "__main__":
    print(f"R = {FILTER.r / 1e3:.2f} kOhm, C1 = {FILTER.c1 * 1e12:.2f} pF, "
          f"C2 = {FILTER.c2 * 1e12:.3f} pF, Icp = {ICP * 1e6:.0f} uA")
    print("N   Kvco MHz/V  gain  crossover MHz  margin deg")
    for n, band_gain, scale, crossover, phase in margin_table():
        print(f"{n:2d}  {band_gain / 1e6:7.1f}  {scale:5.2f}  {crossover / 1e6:8.3f}  {phase:8.2f}")

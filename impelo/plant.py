"""Loop plant for the logic bench, stepped one reference period at a time."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from impelo.model import F_REF, Filter, TabulatedGain, advance, control_voltage, settle_state

DIVIDE_BASE = 12
SUBSTEPS = 20


class PlantError(ValueError):
    """A parameter set or a control word the plant cannot run."""


@dataclass(frozen=True)
class Parameters:
    run: str
    volts: tuple
    bands_hz: tuple  # each band's frequency at each level of volts, code 0 first
    icp_unit: float  # Icp is icp_unit times (1 + code)
    loop_filter: Filter
    preset_v: float
    reset: float  # PFD reset pulse, both sources on
    window: float  # lock_ok is high for a period whose one-sided pump time stays below this
    leak: float = 0.0  # current drawn from vctrl while the pump runs


def _number(table, key, where, low=None, high=None):
    if key not in table:
        raise PlantError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise PlantError(f"{where}.{key} is not a finite number")
    if low is not None and value <= low:
        raise PlantError(f"{where}.{key} must be above {low}")
    if high is not None and value >= high:
        raise PlantError(f"{where}.{key} must be below {high}")
    return float(value)


def parse_parameters(table):
    """Parameters from a decoded parameter file, refusing anything missing or out of place."""
    if not isinstance(table, dict):
        raise PlantError("a parameter set is a JSON object")
    known = {"run", "note", "volts", "bands_mhz", "icp_unit_ua", "filter", "preset_v",
             "reset_ps", "window_ps", "leak_ua"}
    unknown = set(table) - known
    if unknown:
        raise PlantError(f"unknown keys {sorted(unknown)}")
    run = table.get("run")
    if not isinstance(run, str) or not run.strip():
        raise PlantError("the parameter set must name the run it came from")

    volts = table.get("volts")
    if (not isinstance(volts, list) or len(volts) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in volts)
            or not 0 <= volts[0] < volts[-1] <= 1.8
            or not all(low < high for low, high in zip(volts, volts[1:]))):
        raise PlantError("volts must be two or more increasing control levels within 0 to 1.8 V")

    bands = table.get("bands_mhz")
    if not isinstance(bands, list) or len(bands) != 8:
        raise PlantError("bands_mhz must hold eight bands")
    bands_hz = []
    for code, curve in enumerate(bands):
        if (not isinstance(curve, list) or len(curve) != len(volts)
                or not all(isinstance(f, (int, float)) and not isinstance(f, bool) for f in curve)
                or not 0 < curve[0]
                or not all(low < high for low, high in zip(curve, curve[1:]))):
            raise PlantError(f"band {code} must rise through one frequency for each level of volts")
        bands_hz.append(tuple(f * 1e6 for f in curve))
    for code in range(1, 8):
        if not bands_hz[code][-1] < bands_hz[code - 1][-1]:
            raise PlantError(f"band {code} is not slower than band {code - 1}")

    loop = table.get("filter")
    if not isinstance(loop, dict):
        raise PlantError("filter must hold r_ohm, c1_pf and c2_pf")
    loop_filter = Filter(r=_number(loop, "r_ohm", "filter", 0),
                         c1=_number(loop, "c1_pf", "filter", 0) * 1e-12,
                         c2=_number(loop, "c2_pf", "filter", 0) * 1e-12)

    return Parameters(
        run=run,
        volts=tuple(float(v) for v in volts),
        bands_hz=tuple(bands_hz),
        icp_unit=_number(table, "icp_unit_ua", "the set", 0) * 1e-6,
        loop_filter=loop_filter,
        preset_v=_number(table, "preset_v", "the set", volts[0], volts[-1]),
        reset=_number(table, "reset_ps", "the set", 0, 5000) * 1e-12,
        window=_number(table, "window_ps", "the set", 0, 5000) * 1e-12,
        leak=_number(table, "leak_ua", "the set", -100, 100) * 1e-6 if "leak_ua" in table else 0.0,
    )


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlantError(f"cannot read {path}: {error}") from error
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlantError(f"{path} is not JSON: {error}") from error
    return parse_parameters(table)


@dataclass(frozen=True)
class Controls:
    band: int
    s: int
    icp: int
    stby: bool
    pfd_en: bool
    preset: bool
    div_rst: bool


@dataclass
class Period:
    divided_edges: list  # seconds from this period's reference edge
    lock_ok: bool
    one_sided: float  # time the pump ran one source alone in this period
    vctrl: float  # at the end of the period
    frequency: float  # oscillator at the end of the period


@dataclass
class Plant:
    """Oscillator, divider, PFD, pump and filter of the loop, from the model's equations.

    Each band runs straight between its measured levels, held flat beyond the ends as
    TabulatedGain does. The divider starts counting oscillator cycles one latency after
    div_rst falls.
    pfd_en low holds the PFD in reset, so lock_ok stays low too. A PFD released on a
    reference edge first sees the next one, as the RTL's registered pfd_en does, and its
    lock_ok stays low through the release period until that first comparison.
    """

    parameters: Parameters
    scale: list = field(default_factory=lambda: [1.0] * 8)
    latency: float = 0.0  # from div_rst falling to the divider's first oscillator cycle

    def __post_init__(self):
        self.curves = [TabulatedGain(self.parameters.volts, ends) for ends in
                       self.parameters.bands_hz]
        self.state = settle_state(self.parameters.loop_filter, self.parameters.preset_v)
        self.cycles = 0.0  # oscillator cycles since the divider was released
        self.target = None  # cycles at which the next divided edge fires
        self.up = self.down = False
        self.reset_at = None  # from this period's reference edge
        self.pfd_was_enabled = False
        self.time = 0.0

    @property
    def vctrl(self):
        return control_voltage(self.parameters.loop_filter, self.state)

    def frequency(self, band, vctrl):
        return float(self.curves[band](vctrl)) * self.scale[band]

    def step(self, controls):
        """Run one reference period with the controls the RTL set on its opening edge."""
        if not 0 <= controls.band <= 7:
            raise PlantError(f"band {controls.band} is not a code of the bank")
        if not 0 <= controls.s <= 6:
            raise PlantError(f"s = {controls.s} gives a ratio outside 12 to 18")
        if not 0 <= controls.icp <= 3:
            raise PlantError(f"icp = {controls.icp} is not a pump code")

        period = 1 / F_REF
        divide = DIVIDE_BASE + controls.s
        icp = self.parameters.icp_unit * (1 + controls.icp)
        loop_filter = self.parameters.loop_filter
        edges = []
        one_sided = 0.0

        # Divider in reset, or released on this edge
        if controls.div_rst or controls.stby:
            self.cycles = 0.0
            self.target = None
        elif self.target is None:
            self.cycles = -self.latency * self.frequency(controls.band, self.vctrl)
            self.target = float(divide)

        # PFD in reset, or this period's reference edge
        compared = controls.pfd_en and self.pfd_was_enabled
        if not controls.pfd_en:
            self.up = self.down = False
            self.reset_at = None
        elif self.pfd_was_enabled:
            if not (self.up and self.down):
                self.up = True
            if self.up and self.down and self.reset_at is None:
                self.reset_at = self.parameters.reset
        else:
            self.reset_at = None
        self.pfd_was_enabled = controls.pfd_en

        if controls.preset:
            self.state = settle_state(loop_filter, self.parameters.preset_v)

        # Standby: ring, pump and divider stopped, the filter holds
        if controls.stby:
            self.time += period
            return Period(edges, False, 0.0, self.vctrl, 0.0)

        now = 0.0
        grid = period / SUBSTEPS
        while now < period:
            end = min(period, (np.floor(now / grid + 1e-9) + 1) * grid)
            if self.reset_at is not None and now < self.reset_at < end:
                end = self.reset_at
            pumping = controls.pfd_en and not controls.preset
            current = 0.0
            if pumping:
                current = icp * (self.up - self.down) - self.parameters.leak
            span = end - now
            ahead = advance(loop_filter, self.state, current, span) if not controls.preset \
                else self.state
            f_start = self.frequency(controls.band, self.vctrl)
            f_end = self.frequency(controls.band, control_voltage(loop_filter, ahead))
            gained = (f_start + f_end) / 2 * span

            # Divided edge inside this piece
            alone = self.up != self.down
            if self.target is not None and self.cycles + gained >= self.target:
                span = _time_to_cycles(self.target - self.cycles, f_start, f_end, span)
                end = now + span
                if not controls.preset:
                    ahead = advance(loop_filter, self.state, current, span)
                gained = self.target - self.cycles
                edges.append(end)
                self.target += divide
                if controls.pfd_en and not (self.up and self.down):
                    self.down = True
                    if self.up and self.reset_at is None:
                        self.reset_at = end + self.parameters.reset

            if alone:
                one_sided += span
            self.state = ahead
            self.cycles += gained
            now = end
            if self.reset_at is not None and now >= self.reset_at - 1e-18:
                self.up = self.down = False
                self.reset_at = None

        if self.reset_at is not None:
            self.reset_at -= period
        self.time += period
        lock_ok = bool(compared and one_sided < self.parameters.window)
        return Period(edges, lock_ok, float(one_sided), float(self.vctrl),
                      self.frequency(controls.band, self.vctrl))


def _time_to_cycles(cycles, f_start, f_end, span):
    """Time to run the given oscillator cycles with the frequency linear over span."""
    slope = (f_end - f_start) / span
    if abs(slope) * span < 1e-9 * f_start:
        return cycles / f_start
    return 2 * cycles / (f_start + np.sqrt(f_start**2 + 2 * slope * cycles))

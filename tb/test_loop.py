"""Control logic closed around the loop plant, one cocotb test a case."""

import dataclasses
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from impelo.model import F_REF, TabulatedGain
from impelo.plant import Controls, Plant, load_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Sequencer timing in reference cycles, as the RTL's parameters give it
RESET_SYNC_CYCLES = 2
BIAS_CYCLES = 50
PRESET_CYCLES = 25
GAP_CYCLES = 2
TRIAL_CYCLES = 32
TRIALS = 3
CHOICE_CYCLES = 64
CLAMP_CYCLES = 10
ACQUIRE_CYCLES = 256
LOCK_PERIODS = 20
LOSS_PERIODS = 32
# The release period, then the lock_ok synchroniser's two flops
ENABLE_DELAY = 3
# From the edge the acquire timer ends to the retry's release: preset, then one edge
RETRY_RELEASE = PRESET_CYCLES + 1

# Registers
ADDRESS_DIVIDE = 0
ADDRESS_BAND = 1
ADDRESS_CONTROL = 2
ADDRESS_STATUS = 3
CONTROL_STANDBY = 0x01
ICP_CODE = 1

PERIOD_PS = round(1e12 / F_REF)
DIVIDED_PULSE_PS = 2000
LOCK_OK_AT_PS = 15000
MICROSECOND = round(F_REF * 1e-6)

# Limits of the cases, in reference cycles
COLD_LOCK_LIMIT = 10 * MICROSECOND
RELOCK_LIMIT = 2 * MICROSECOND
LASTING_ERROR_RELOCK = 20 * MICROSECOND
STANDBY_CYCLES = 100 * MICROSECOND
FREQUENCY_TOLERANCE = 0.002
VCTRL_LOCKED = (0.5, 1.25)


@dataclasses.dataclass
class Record:
    cycle: int
    band: int
    s: int
    stby: int
    pfd_en: int
    preset: int
    div_rst: int
    locked: int
    cal_fail: int
    vctrl: float
    frequency: float
    one_sided: float
    lock_ok: bool


class Loop:
    """Steps the plant on every reference edge with the controls the RTL has just set."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.plant = Plant(parameters)
        self.trace = []
        self.task = None
        self.lock_ok_forced = False
        self.lock_ok_rule = None  # the level given a record, in place of the plant's

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()

    def outputs(self):
        dut = self.dut
        return {name: int(getattr(dut, name).value) for name in
                ("band", "s", "icp", "stby", "pfd_en", "preset", "div_rst", "locked", "cal_fail")}

    async def run(self):
        dut = self.dut
        pending = []
        cycle = 0
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            start = get_sim_time("ps")
            values = self.outputs()
            period = self.plant.step(Controls(
                band=values["band"], s=values["s"], icp=values["icp"], stby=bool(values["stby"]),
                pfd_en=bool(values["pfd_en"]), preset=bool(values["preset"]),
                div_rst=bool(values["div_rst"])))
            self.trace.append(Record(
                cycle=cycle, band=values["band"], s=values["s"], stby=values["stby"],
                pfd_en=values["pfd_en"], preset=values["preset"], div_rst=values["div_rst"],
                locked=values["locked"], cal_fail=values["cal_fail"], vctrl=period.vctrl,
                frequency=period.frequency, one_sided=period.one_sided,
                lock_ok=period.lock_ok))
            cycle += 1
            lock_ok = period.lock_ok or self.lock_ok_forced
            if self.lock_ok_rule is not None:
                lock_ok = self.lock_ok_rule(self.trace[-1])

            events = list(pending)
            for edge in period.divided_edges:
                rise = start + max(1, round(edge * 1e12))
                events += [(rise, "div", 1), (rise + DIVIDED_PULSE_PS, "div", 0)]
            events.append((start + LOCK_OK_AT_PS, "lock_ok", int(lock_ok)))
            events.sort()
            now_events = [event for event in events if event[0] < start + PERIOD_PS]
            pending = [event for event in events if event[0] >= start + PERIOD_PS]

            now = start
            for when, name, level in now_events:
                if when > now:
                    await Timer(when - now, unit="ps")
                    now = when
                elif now == start:
                    await Timer(1, unit="ps")
                    now += 1
                getattr(dut, name).value = level

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await Timer(1, unit="ns")

    async def until(self, predicate, limit):
        """Cycles until predicate holds for the newest record, or None past the limit."""
        for _ in range(limit):
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ns")
            if self.trace and predicate(self.trace[-1]):
                return self.trace[-1]
        return None


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.clk)
    dut.we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    await Timer(1, unit="ns")
    return int(dut.rdata.value)


async def start_loop(dut, parameters, divide):
    """Reset with the divide ratio written straight after, then the plant running."""
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.div.value = 0
    dut.lock_ok.value = 0
    await Timer(5 * PERIOD_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    loop = Loop(dut, parameters)
    loop.start()
    for _ in range(RESET_SYNC_CYCLES):
        await RisingEdge(dut.clk)
    await write(dut, ADDRESS_DIVIDE, divide)
    return loop


def parameter_set(name):
    return load_parameters(CASES / name)


def contract_problems(trace, start=0):
    """Departures from the sequencer timing in the trace from index start on."""
    problems = []
    records = trace[start:]
    preset_on = next((k for k, r in enumerate(records) if r.preset), None)
    release = next((k for k, r in enumerate(records) if r.pfd_en), None)
    if preset_on is None or release is None:
        return ["no preset or no release in the trace"]

    # Counting windows between preset and release
    windows, run = [], 0
    gaps, gap = [], 0
    for record in records[preset_on:release]:
        if record.div_rst:
            if run:
                windows.append(run)
                run = 0
            gap += 1
        else:
            if gap:
                gaps.append(gap)
                gap = 0
            run += 1
    expected = [TRIAL_CYCLES] * TRIALS + [CHOICE_CYCLES]
    if not gaps:
        return problems + ["no count window between preset and release"]
    if windows[:4] != expected or len(windows) not in (4, 5) or any(
            w != CHOICE_CYCLES for w in windows[4:]):
        problems.append(f"count windows {windows}, expected {expected} and one more of 64")
    if gaps[0] != PRESET_CYCLES + GAP_CYCLES or any(g != GAP_CYCLES for g in gaps[1:]):
        problems.append(f"gaps {gaps}, expected {PRESET_CYCLES + GAP_CYCLES} then {GAP_CYCLES}")

    # Acquire: preset falls, one cycle later pfd_en and div_rst on one edge
    if release < 2 or not records[release - 2].preset or records[release - 1].preset \
            or records[release - 1].pfd_en or not records[release - 1].div_rst \
            or records[release].div_rst:
        problems.append("acquire does not follow preset by one cycle with pfd_en and div_rst "
                        "on one edge")
    return problems


def retry_problems(trace, expiry):
    """Departures from a retry or a return that starts on the edge of record expiry: preset
    with the divider held, then pfd_en and div_rst released together one edge after preset."""
    release = expiry + RETRY_RELEASE
    if release >= len(trace):
        return [f"the trace ends before the release due at record {release}"]
    records = trace[expiry:release + 1]
    if not all(r.preset for r in records[:PRESET_CYCLES]) or records[PRESET_CYCLES].preset \
            or any(r.pfd_en or not r.div_rst for r in records[:-1]) \
            or not records[-1].pfd_en or records[-1].div_rst:
        return [f"the start from record {expiry} is not {PRESET_CYCLES} cycles of preset with the "
                f"divider held and a release one edge later"]
    return []


def locked_problems(record, divide):
    problems = []
    target = divide * F_REF
    if abs(record.frequency / target - 1) > FREQUENCY_TOLERANCE:
        problems.append(f"locked at {record.frequency / 1e6:.2f} MHz, target "
                        f"{target / 1e6:.0f} MHz")
    if not VCTRL_LOCKED[0] <= record.vctrl <= VCTRL_LOCKED[1]:
        problems.append(f"locked vctrl {record.vctrl:.3f} V outside {VCTRL_LOCKED} V")
    return problems


async def cold_lock(dut, set_name, divide):
    loop = await start_loop(dut, parameter_set(set_name), divide)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, f"no lock within {COLD_LOCK_LIMIT / MICROSECOND:.0f} us"
    problems = contract_problems(loop.trace)
    first_preset = next((k for k, r in enumerate(loop.trace) if r.preset), None)
    if first_preset is None or first_preset + 1 != RESET_SYNC_CYCLES + BIAS_CYCLES:
        problems.append(f"bias wait ends at record {first_preset}")
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    problems += locked_problems(record, divide)
    dut._log.info("%s, ratio %d, locked %.2f us after reset in band %d, vctrl %.3f V, %.2f MHz",
                  set_name, divide, record.cycle / MICROSECOND, record.band, record.vctrl,
                  record.frequency / 1e6)
    assert not problems, "; ".join(problems)


# Cold lock at every ratio, at both ends of the typical corner's temperature range and at
# ff_cold, whose band 7 is still fast at mid-rail for N = 12 and 13

for set_name in ("plant_tt_cold.json", "plant_tt_hot.json", "plant_ff_cold.json"):
    for ratio in range(12, 19):
        def make(set_name=set_name, ratio=ratio):
            async def case(dut):
                await cold_lock(dut, set_name, ratio)
            case.__name__ = f"cold_lock_{set_name[6:-5]}_n{ratio}"
            case.__qualname__ = case.__name__
            return cocotb.test()(case)
        globals()[f"cold_lock_{set_name[6:-5]}_n{ratio}"] = make()


def count_bands(trace):
    """Band of each count window of the first search."""
    bands, counting = [], False
    for record in trace:
        if record.pfd_en:
            break
        if record.preset and not record.div_rst and not counting:
            bands.append(record.band)
        counting = record.preset and not record.div_rst
    return bands


@cocotb.test()
async def target_below_fast_band(dut):
    """Every band scaled by 1.26, so 600 MHz lies under band 6's slow end (625.8 MHz) and over
    band 7's mid-rail frequency (573.8 MHz). The trials end on band 6, the slowest band still
    fast at mid-rail, which cannot lock, and the final choice must take band 7."""
    parameters = parameter_set("plant_tt_hot.json")
    loop = await start_loop(dut, parameters, 12)
    loop.plant.scale = [1.26] * 8
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, f"no lock within {COLD_LOCK_LIMIT / MICROSECOND:.0f} us"
    problems = contract_problems(loop.trace) + locked_problems(record, 12)
    bands = count_bands(loop.trace)
    if bands[3:] != [6, 7]:
        problems.append(f"the search counted bands {bands}, not band 6 and then band 7 last")
    if loop.plant.frequency(6, parameters.volts[0]) <= 12 * F_REF:
        problems.append("band 6 reaches the target")
    if record.band != 7:
        problems.append(f"locked in band {record.band}, not 7")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def lock_ok_high_in_reset(dut):
    """lock_ok held high from reset on, so only the counters' clearing keeps locked low."""
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 16)
    loop.lock_ok_forced = True
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock"
    release = next((r.cycle for r in loop.trace if r.pfd_en), None)
    assert release is not None, "locked rose before pfd_en"
    assert record.cycle - release >= LOCK_PERIODS, \
        f"locked {record.cycle - release} cycles after pfd_en rose"


@cocotb.test()
async def relock_after_standby(dut):
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 16)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    await loop.cycles(2 * MICROSECOND)
    band = loop.trace[-1].band

    await write(dut, ADDRESS_CONTROL, (ICP_CODE << 4) | CONTROL_STANDBY)
    assert await loop.until(lambda r: r.stby, 10), "stby does not rise"
    asleep = len(loop.trace)
    await loop.cycles(STANDBY_CYCLES)
    assert not any(r.locked for r in loop.trace[asleep + 2:]), "locked stays high in standby"

    await write(dut, ADDRESS_CONTROL, ICP_CODE << 4)
    wake = len(loop.trace)
    record = await loop.until(lambda r: r.locked, RELOCK_LIMIT)
    loop.stop()
    after = loop.trace[wake:]
    problems = []
    if record is None:
        problems.append(f"no relock within {RELOCK_LIMIT / MICROSECOND:.0f} us of the wake write")
    if any(r.preset for r in after):
        problems.append("the wake searched again")
    if any(r.band != band for r in after):
        problems.append("the band changed")
    awake = next((k for k, r in enumerate(after) if not r.stby), None)
    release = next((k for k, r in enumerate(after) if r.pfd_en), None)
    if awake is None or release is None or release - awake != CLAMP_CYCLES \
            or after[release].div_rst:
        problems.append("pfd_en and div_rst are not released together after the clamp wait")
    if record is not None:
        problems += locked_problems(record, 16)
        # The edge that took the write is record wake - 1
        dut._log.info("relocked %.2f us after the wake write, stby fell %d cycles, pfd_en rose %d "
                      "and locked %d after the edge that took it", (record.cycle - wake) / MICROSECOND,
                      awake + 1, release + 1, record.cycle - wake + 1)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def divide_written_in_standby(dut):
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 15)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    await write(dut, ADDRESS_CONTROL, (ICP_CODE << 4) | CONTROL_STANDBY)
    await loop.cycles(MICROSECOND)
    await write(dut, ADDRESS_DIVIDE, 17)
    await loop.cycles(MICROSECOND)
    await write(dut, ADDRESS_CONTROL, ICP_CODE << 4)
    wake = len(loop.trace)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    problems = contract_problems(loop.trace, wake)
    problems += locked_problems(record, 17)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def standby_during_search(dut):
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 16)
    assert await loop.until(lambda r: r.preset and not r.div_rst, COLD_LOCK_LIMIT), \
        "no search trial"
    await loop.cycles(10)
    await write(dut, ADDRESS_CONTROL, (ICP_CODE << 4) | CONTROL_STANDBY)
    await loop.cycles(MICROSECOND)
    await write(dut, ADDRESS_CONTROL, ICP_CODE << 4)
    wake = len(loop.trace)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    problems = contract_problems(loop.trace, wake)
    problems += locked_problems(record, 16)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def small_frequency_error(dut):
    """The locked band's curve goes flat 1% above the target, so no control level mends it."""
    parameters = parameter_set("plant_tt_hot.json")
    loop = await start_loop(dut, parameters, 16)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    await loop.cycles(MICROSECOND)
    band = loop.trace[-1].band
    target = 16 * F_REF
    # A scaled band would first slew several percent fast, which the 64-cycle
    # count catches before the lasting 1% error can show.
    loop.plant.curves[band] = TabulatedGain(parameters.volts, (1.01 * target, 1.01 * target))
    loop.plant.scale[band] = 1.0
    moved = len(loop.trace)
    record = await loop.until(lambda r: not r.locked, 10 * MICROSECOND)
    assert record is not None, "lock is never lost"
    lost = len(loop.trace)
    searched = await loop.until(lambda r: r.preset, 10)
    loop.stop()
    assert searched is not None, "no search after the loss"
    error = loop.trace[lost - 2].frequency / target - 1
    dut._log.info("lost %.2f us after the band moved, running %.2f%% fast",
                  (lost - moved) / MICROSECOND, 100 * error)
    assert 0.005 < error < 0.015, f"the loop ran {100 * error:.2f}% off, not near 1%"


@cocotb.test()
async def count_loss_with_lock_ok_stuck(dut):
    """lock_ok stuck high and the locked band moved 4% fast, so only the 64-cycle count sees it."""
    parameters = parameter_set("plant_tt_hot.json")
    loop = await start_loop(dut, parameters, 16)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    loop.lock_ok_forced = True
    band = loop.trace[-1].band
    target = 16 * F_REF
    loop.plant.scale[band] = 1.04 * target / parameters.bands_hz[band][0]
    moved = len(loop.trace)
    record = await loop.until(lambda r: not r.locked, 4 * CHOICE_CYCLES)
    assert record is not None, "lock is never lost"
    searched = await loop.until(lambda r: r.preset, 10)
    loop.stop()
    assert searched is not None, "no search after the loss"
    dut._log.info("lost %.2f us after the band moved 4%% with lock_ok stuck high",
                  (record.cycle - moved) / MICROSECOND)


@cocotb.test()
async def steady_phase_error(dut):
    """A leak the pump must answer with 150 ps of up current every period, from the release on.

    The band the search picks is scaled to run exactly at the target at the preset level, and
    the divider starts 150 ps late, so the loop begins at its balance and stays there. The
    retry after the acquire timer starts from the same balance, and its timer sets cal_fail.
    """
    error = 150e-12
    parameters = parameter_set("plant_tt_hot.json")
    icp = parameters.icp_unit * (1 + ICP_CODE)
    parameters = dataclasses.replace(parameters, leak=error * F_REF * icp)
    divide, band = 16, 3
    loop = await start_loop(dut, parameters, divide)
    loop.plant.scale[band] = divide * F_REF / loop.plant.frequency(band, parameters.preset_v)
    loop.plant.latency = error
    released = await loop.until(lambda r: r.pfd_en, COLD_LOCK_LIMIT)
    assert released is not None, "no release"
    assert released.band == band, f"the search picked band {released.band}, not {band}"
    failed = await loop.until(lambda r: r.cal_fail, 2 * ACQUIRE_CYCLES + COLD_LOCK_LIMIT)
    await loop.cycles(2 * MICROSECOND)
    loop.stop()
    after = loop.trace[released.cycle:]
    # Periods with a comparison, the release periods left out
    compared = [r for r, before in zip(after[1:], after) if r.pfd_en and before.pfd_en]
    clean = sum(r.lock_ok for r in compared)
    smallest = min(r.one_sided for r in compared)
    frequency = sum(r.frequency for r in compared) / len(compared)
    dut._log.info("one-sided pump time from %.1f to %.1f ps at %.3f MHz, lock_ok high in %d "
                  "periods",
                  smallest * 1e12, max(r.one_sided for r in compared) * 1e12, frequency / 1e6,
                  clean)
    assert smallest > 140e-12, f"the error fell to {smallest * 1e12:.1f} ps"
    assert abs(frequency / (divide * F_REF) - 1) < FREQUENCY_TOLERANCE, "the loop is off frequency"
    assert not any(r.locked for r in after), "locked rose with a 150 ps error"
    assert failed is not None, "cal_fail never rose"


async def unreachable(dut, divide, scale, end_band):
    """No band reaches the target. The search ends at an end code, the retry keeps it because
    the step would pass the end, and cal_fail rises at the retry's end and stays while acquire
    goes on in the search's code."""
    parameters = parameter_set("plant_tt_hot.json")
    loop = await start_loop(dut, parameters, divide)
    loop.plant.scale = [scale] * 8
    limit = ACQUIRE_CYCLES + COLD_LOCK_LIMIT
    first = await loop.until(lambda r: r.pfd_en, COLD_LOCK_LIMIT)
    assert first is not None, "acquire never starts"
    retry = await loop.until(lambda r: r.pfd_en and not loop.trace[-2].pfd_en, limit)
    assert retry is not None, "no retry after the first acquire timer"
    await loop.cycles(ACQUIRE_CYCLES + 2 * MICROSECOND)
    loop.stop()
    trace = loop.trace
    searched = next((k for k in range(first.cycle, len(trace)) if trace[k].preset), first.cycle)
    problems = contract_problems(trace) + retry_problems(trace, searched)
    if first.cycle + ACQUIRE_CYCLES >= len(trace) or trace[first.cycle + ACQUIRE_CYCLES].pfd_en \
            or not all(r.pfd_en for r in trace[first.cycle:first.cycle + ACQUIRE_CYCLES]):
        problems.append("the first acquire does not last exactly the acquire timer")
    rises = retry.cycle + ACQUIRE_CYCLES
    if any(r.cal_fail for r in trace[:rises]):
        problems.append("cal_fail rose before the retry's timer ran out")
    problems += retry_problems(trace, rises)
    back = rises + RETRY_RELEASE
    if not all(r.cal_fail for r in trace[rises:]) or not all(r.pfd_en for r in trace[back:]):
        problems.append("cal_fail is not set and held from the retry's timer on, with acquire "
                        "going on after one preset")
    if any(r.locked for r in trace):
        problems.append("locked rose")
    bands = {trace[k].band for k in (first.cycle, retry.cycle, min(back, len(trace) - 1))}
    if bands != {end_band}:
        problems.append(f"the search, its retry and the return ran in bands {sorted(bands)}, "
                        f"not {end_band}")
    status = await read(dut, ADDRESS_STATUS)
    if not status & 0x02:
        problems.append(f"status reads {status:#04x} without cal_fail")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def unreachable_too_slow(dut):
    """Every band scaled to 0.6, so band 0 tops out near 884 MHz against 900."""
    await unreachable(dut, 18, 0.6, 0)


@cocotb.test()
async def unreachable_too_fast(dut):
    """Every band scaled to 1.8, so band 7 starts near 614 MHz against 600."""
    await unreachable(dut, 12, 1.8, 7)


@cocotb.test()
async def end_band_fast_at_preset(dut):
    """Every band scaled by 1.45, so band 7 runs near 660 MHz at the preset level against 600
    but reaches down to 495 MHz. The search ends fast at code 7 and the loop locks there within
    the acquire timer, so cal_fail never rises."""
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 12)
    loop.plant.scale = [1.45] * 8
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    await loop.cycles(5)
    loop.stop()
    assert record is not None, f"no lock within {COLD_LOCK_LIMIT / MICROSECOND:.0f} us"
    released = next(r for r in loop.trace if r.pfd_en)
    problems = contract_problems(loop.trace) + locked_problems(record, 12)
    if record.band != 7:
        problems.append(f"locked in band {record.band}, not 7")
    if released.frequency / (12 * F_REF) < 1.05:
        problems.append(f"band 7 runs at {released.frequency / 1e6:.1f} MHz at the release")
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def band_override(dut):
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 17)
    await write(dut, ADDRESS_BAND, 0x80 | 3)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock on the override band"
    problems = locked_problems(record, 17)
    if record.band != 3:
        problems.append(f"band {record.band} in place of the override 3")
    if any(not r.div_rst for r in loop.trace if r.preset):
        problems.append("a search count ran with the override on")
    assert not problems, "; ".join(problems)



# Acquire timer, band validity and the bias wait

def warmed_curves(share):
    """Each band of the -40 C set moved this share of the way to its 125 C curve."""
    cold, hot = parameter_set("plant_tt_cold.json"), parameter_set("plant_tt_hot.json")
    return [TabulatedGain(cold.volts, tuple(c + share * (h - c) for c, h in zip(low, high)))
            for low, high in zip(cold.bands_hz, hot.bands_hz)]


WARMED_SHARE = 0.8


async def standby_write(dut, on):
    await write(dut, ADDRESS_CONTROL, (ICP_CODE << 4) | (CONTROL_STANDBY if on else 0))


@cocotb.test()
async def wake_after_warming(dut):
    """Calibrated at -40 C, then the bands move 80% of the way to 125 C in standby. Band 2,
    kept for N = 16, now starts at 815 MHz, so the wake's acquire runs out its timer, and the
    search that follows finds band 3 and locks."""
    divide = 16
    loop = await start_loop(dut, parameter_set("plant_tt_cold.json"), divide)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    band = loop.trace[-1].band
    await standby_write(dut, True)
    await loop.cycles(MICROSECOND)
    loop.plant.curves = warmed_curves(WARMED_SHARE)
    await standby_write(dut, False)
    wake = len(loop.trace)
    record = await loop.until(lambda r: r.locked, ACQUIRE_CYCLES + COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    after = loop.trace[wake:]
    release = next((k for k, r in enumerate(after) if r.pfd_en), None)
    preset = next((k for k, r in enumerate(after) if r.preset), None)
    problems = []
    if release is None or preset is None or preset - release != ACQUIRE_CYCLES:
        problems.append(f"the wake released at {release} and searched at {preset}, "
                        f"not one acquire timer later")
    elif any(r.locked or r.band != band for r in after[release:preset]):
        problems.append("the wake's acquire locked or changed the band")
    problems += contract_problems(loop.trace, wake + (preset or 0))
    problems += locked_problems(record, divide)
    if record.band == band:
        problems.append(f"locked again in band {band}")
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    dut._log.info("warmed wake: band %d to band %d, locked %.2f us after the wake write",
                  band, record.band, (record.cycle - wake) / MICROSECOND)
    assert not problems, "; ".join(problems)


async def standby_while_losing(dut, bad_periods):
    """Locked at -40 C, the bands warm while running, and standby is written so that its
    register rises on the edge after the detector has counted bad_periods, or on the edge
    lost rises when bad_periods is None. Returns the loop, the wake's record index and the
    band the loop had."""
    divide = 16
    loop = await start_loop(dut, parameter_set("plant_tt_cold.json"), divide)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    band = loop.trace[-1].band
    detector = dut.detector
    # A count window just opened, so the 64-cycle count cannot end the lock before ten
    # bad periods
    while int(detector.window_timer.value) != 1:
        await FallingEdge(dut.clk)
    loop.plant.curves = warmed_curves(WARMED_SHARE)
    while True:
        await FallingEdge(dut.clk)
        assert int(detector.locked.value), "lock ended before the standby write"
        bad = int(detector.bad_periods.value)
        clean = int(detector.lock_ok_sync.value) & 2
        if bad_periods is None:
            window_end = int(detector.window_timer.value) == 63 and int(detector.count_off.value)
            if (not clean and bad == LOSS_PERIODS - 1) or window_end:
                break
        elif bad == bad_periods:
            break
    dut.addr.value = ADDRESS_CONTROL
    dut.wdata.value = (ICP_CODE << 4) | CONTROL_STANDBY
    dut.we.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    coincide = int(detector.lost.value) and int(dut.registers.standby.value)
    await FallingEdge(dut.clk)
    dut.we.value = 0
    if bad_periods is None:
        assert coincide, "standby and lost did not rise on one edge"
    await loop.cycles(MICROSECOND)
    await standby_write(dut, False)
    return loop, len(loop.trace), band


@cocotb.test()
async def standby_on_loss_edge(dut):
    """The loss clears the band even as standby comes on, so the wake searches at once."""
    loop, wake, band = await standby_while_losing(dut, None)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    after = loop.trace[wake:]
    awake = next((k for k, r in enumerate(after) if not r.stby), None)
    preset = next((k for k, r in enumerate(after) if r.preset), None)
    release = next((k for k, r in enumerate(after) if r.pfd_en), None)
    problems = []
    if awake is None or preset is None or preset - awake != CLAMP_CYCLES \
            or (release is not None and release < preset):
        problems.append("the wake did not go to preset after the clamp wait")
    problems += contract_problems(loop.trace, wake)
    problems += locked_problems(record, 16)
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    dut._log.info("standby on the loss edge: band %d to band %d, locked %.2f us after the wake",
                  band, record.band, (record.cycle - wake) / MICROSECOND)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def standby_at_ten_bad_periods(dut):
    """Standby before the loss keeps the band, so the wake acquires in it, runs out the acquire
    timer and then searches."""
    loop, wake, band = await standby_while_losing(dut, 10)
    record = await loop.until(lambda r: r.locked, ACQUIRE_CYCLES + COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    after = loop.trace[wake:]
    release = next((k for k, r in enumerate(after) if r.pfd_en), None)
    preset = next((k for k, r in enumerate(after) if r.preset), None)
    problems = []
    if release is None or preset is None or preset - release != ACQUIRE_CYCLES:
        problems.append(f"the wake released at {release} and searched at {preset}, "
                        f"not one acquire timer later")
    elif any(r.locked or r.band != band for r in after[release:preset]):
        problems.append("the wake's acquire locked or changed the band")
    problems += contract_problems(loop.trace, wake + (preset or 0))
    problems += locked_problems(record, 16)
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    dut._log.info("standby at ten bad periods: band %d to band %d, locked %.2f us after the "
                  "wake", band, record.band, (record.cycle - wake) / MICROSECOND)
    assert not problems, "; ".join(problems)


async def lasting_error(dut, divide, error):
    """The locked band's curve goes flat at (1 + error) times the target and stays so. The count
    cannot see it, lock_ok does, and the search after the loss keeps the same band. At the
    timer's end the count shows the error's sign, and the retry steps one code against it into
    a band that reaches, where the loop must relock within 20 us of the loss."""
    parameters = parameter_set("plant_tt_hot.json")
    loop = await start_loop(dut, parameters, divide)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    await loop.cycles(MICROSECOND)
    band = loop.trace[-1].band
    target = divide * F_REF
    loop.plant.curves[band] = TabulatedGain(parameters.volts,
                                            ((1 + error) * target, (1 + error) * target))
    lost = await loop.until(lambda r: not r.locked, 10 * MICROSECOND)
    assert lost is not None, "lock is never lost"
    record = await loop.until(lambda r: r.locked, LASTING_ERROR_RELOCK)
    loop.stop()
    after = loop.trace[lost.cycle:]
    releases = [r for r, before in zip(after[1:], after) if r.pfd_en and not before.pfd_en]
    problems = []
    step = 1 if error > 0 else -1
    if record is None:
        problems.append(f"no relock within {LASTING_ERROR_RELOCK / MICROSECOND:.0f} us of the "
                        f"loss")
    else:
        problems += locked_problems(record, divide)
    if [r.band for r in releases] != [band, band + step]:
        problems.append(f"released in bands {[r.band for r in releases]}, not {band} and then "
                        f"{band + step}")
    elif releases[1].cycle - releases[0].cycle != ACQUIRE_CYCLES + RETRY_RELEASE:
        problems.append("the retry is not released one preset after the search's timer ends")
    else:
        problems += retry_problems(loop.trace, releases[0].cycle + ACQUIRE_CYCLES)
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    if record is not None:
        dut._log.info("%+.1f%% error in band %d at N = %d: released in bands %s, relocked %.2f us "
                      "after the loss", 100 * error, band, divide, [r.band for r in releases],
                      (record.cycle - lost.cycle) / MICROSECOND)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def lasting_error_fast(dut):
    """Band 4 flat 0.5% above 750 MHz, so the retry takes band 5, which reaches up to 782.5 MHz."""
    await lasting_error(dut, 15, 0.005)


@cocotb.test()
async def lasting_error_slow(dut):
    """Band 4 flat 0.5% below 800 MHz, so the retry takes band 3."""
    await lasting_error(dut, 16, -0.005)


@cocotb.test()
async def lasting_error_band_moved_alone(dut):
    """Band 4 flat 0.5% above 800 MHz at N = 16, where band 5 reaches only up to 782.5 MHz and
    band 3 would lock. The count reads fast, so the retry steps to band 5 and cal_fail follows.
    The case requires a relock within 20 us of the loss in any band, with cal_fail low, and is a
    listed miss of the logic bench (signoff/pending, logic_band_moved_alone)."""
    parameters = parameter_set("plant_tt_hot.json")
    divide = 16
    loop = await start_loop(dut, parameters, divide)
    assert await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT), "no cold lock"
    await loop.cycles(MICROSECOND)
    band = loop.trace[-1].band
    target = divide * F_REF
    loop.plant.curves[band] = TabulatedGain(parameters.volts, (1.005 * target, 1.005 * target))
    lost = await loop.until(lambda r: not r.locked, 10 * MICROSECOND)
    assert lost is not None, "lock is never lost"
    record = await loop.until(lambda r: r.locked, LASTING_ERROR_RELOCK)
    loop.stop()
    after = loop.trace[lost.cycle:]
    releases = [r.band for r, before in zip(after[1:], after) if r.pfd_en and not before.pfd_en]
    problems = []
    if record is None:
        problems.append(f"no relock within {LASTING_ERROR_RELOCK / MICROSECOND:.0f} us of the loss, "
                        f"released in bands {releases}")
    else:
        problems += locked_problems(record, divide)
    if any(r.cal_fail for r in after):
        problems.append("cal_fail rose")
    dut._log.info("+0.5%% error in band %d alone at N = %d: released in bands %s, %s", band, divide,
                  releases, "no relock" if record is None else
                  f"relocked {(record.cycle - lost.cycle) / MICROSECOND:.2f} us after the loss")
    assert not problems, "; ".join(problems)


async def only_band_timer_miss(dut, divide, scale, end_band, miss):
    """Every band scaled so that the end band is the only one that reaches the target, and the
    first acquire forced to run out its timer. With miss "curve" the end band's curve is flat 1%
    beyond the target on the far side of the end from the release until the timer ends, so the count points past
    the end code. With miss "lock_ok" lock_ok is held low, so the count shows no error. Either
    way the retry must keep the end code and lock, with cal_fail never high."""
    parameters = parameter_set("plant_tt_hot.json")
    target = divide * F_REF
    loop = await start_loop(dut, parameters, divide)
    loop.plant.scale = [scale] * 8
    if miss == "lock_ok":
        loop.lock_ok_rule = lambda record: False
    first = await loop.until(lambda r: r.pfd_en, COLD_LOCK_LIMIT)
    assert first is not None, "acquire never starts"
    if miss == "curve":
        beyond = 1.01 if end_band == 7 else 0.99
        loop.plant.curves[end_band] = TabulatedGain(parameters.volts,
                                                    (beyond * target / scale,) * 2)
    expiry = await loop.until(lambda r: not r.pfd_en, ACQUIRE_CYCLES + 1)
    assert expiry is not None, "the first acquire does not end"
    loop.plant.curves[end_band] = TabulatedGain(parameters.volts,
                                                parameters.bands_hz[end_band])
    loop.lock_ok_rule = None
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    problems = []
    if record is None:
        problems.append("no lock after the retry")
    else:
        problems += locked_problems(record, divide)
        if record.band != end_band:
            problems.append(f"locked in band {record.band}, not {end_band}")
    for code in range(8):
        reaches = loop.plant.frequency(code, parameters.volts[0]) < target \
            < loop.plant.frequency(code, parameters.volts[-1])
        if reaches != (code == end_band):
            problems.append(f"band {code} {'reaches' if reaches else 'does not reach'} the target")
    if first.band != end_band:
        problems.append(f"the search ended at band {first.band}")
    if expiry.cycle - first.cycle != ACQUIRE_CYCLES:
        problems.append("the first acquire does not last exactly the acquire timer")
    else:
        problems += retry_problems(loop.trace, expiry.cycle)
    if any(r.cal_fail for r in loop.trace):
        problems.append("cal_fail rose")
    if record is not None:
        dut._log.info("only band %d, timer miss by %s: locked %.2f us after the retry's release",
                      end_band, miss,
                      (record.cycle - expiry.cycle - RETRY_RELEASE) / MICROSECOND)
    assert not problems, "; ".join(problems)


# Band 7 alone reaches 600 MHz with every band scaled by 1.45, and band 0 alone reaches 900 MHz
# with every band scaled by 0.65.
for end_band, divide, scale in ((7, 12, 1.45), (0, 18, 0.65)):
    for miss in ("curve", "lock_ok"):
        def make(end_band=end_band, divide=divide, scale=scale, miss=miss):
            async def case(dut):
                await only_band_timer_miss(dut, divide, scale, end_band, miss)
            case.__name__ = f"only_band{end_band}_timer_miss_by_{miss}"
            case.__qualname__ = case.__name__
            return cocotb.test()(case)
        globals()[f"only_band{end_band}_timer_miss_by_{miss}"] = make()


async def lock_at_timer_edge(dut, edge, on_retry):
    """lock_ok high from the comparison that makes locked rise this many edges after a release,
    and low before it, on the first release or, with on_retry, on the retry's. A lock on the
    timer's last edge or before it keeps its start, with cal_fail never high, and a lock one
    edge later comes too late."""
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 16)
    releases = []
    clean_from = edge - LOCK_PERIODS - ENABLE_DELAY + 1

    def rule(record):
        if record.pfd_en and (record.cycle == 0 or not loop.trace[record.cycle - 1].pfd_en):
            releases.append(record.cycle)
        if not releases or not record.pfd_en or (on_retry and len(releases) == 1):
            return False
        return record.cycle - releases[-1] >= clean_from

    loop.lock_ok_rule = rule
    record = await loop.until(lambda r: r.locked, 3 * (ACQUIRE_CYCLES + RETRY_RELEASE)
                              + COLD_LOCK_LIMIT)
    await loop.cycles(ACQUIRE_CYCLES)
    loop.stop()
    trace = loop.trace
    problems = []
    wanted = 2 if on_retry else 1
    in_time = edge <= ACQUIRE_CYCLES
    if record is None:
        problems.append("no lock")
    elif not in_time:
        if len(releases) < 2 or releases[1] - releases[0] != ACQUIRE_CYCLES + RETRY_RELEASE:
            problems.append("a lock after the timer's last edge did not bring a retry")
    elif len(releases) != wanted:
        problems.append(f"{len(releases)} releases, not {wanted}")
    else:
        if record.cycle - releases[-1] != edge:
            problems.append(f"locked rose {record.cycle - releases[-1]} edges after the release, "
                            f"not {edge}")
        if any(r.preset or not r.locked for r in trace[record.cycle:]):
            problems.append("the lock was thrown away")
        if any(r.cal_fail for r in trace):
            problems.append("cal_fail rose")
        if on_retry and trace[releases[1]].band != trace[releases[0]].band:
            problems.append("the retry changed the band of a loop on frequency")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def lock_on_timer_last_edge(dut):
    await lock_at_timer_edge(dut, ACQUIRE_CYCLES, False)


@cocotb.test()
async def lock_one_edge_before_timer_end(dut):
    await lock_at_timer_edge(dut, ACQUIRE_CYCLES - 1, False)


@cocotb.test()
async def lock_one_edge_after_timer_end(dut):
    await lock_at_timer_edge(dut, ACQUIRE_CYCLES + 1, False)


@cocotb.test()
async def retry_lock_on_timer_last_edge(dut):
    await lock_at_timer_edge(dut, ACQUIRE_CYCLES, True)


@cocotb.test()
async def retry_lock_one_edge_before_timer_end(dut):
    await lock_at_timer_edge(dut, ACQUIRE_CYCLES - 1, True)


@cocotb.test()
async def standby_in_bias_wait(dut):
    """Standby written 5 cycles after reset and cleared 2 cycles later sends the wake back to
    a whole bias wait."""
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.div.value = 0
    dut.lock_ok.value = 0
    await Timer(5 * PERIOD_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    loop = Loop(dut, parameter_set("plant_tt_hot.json"))
    loop.start()
    for _ in range(RESET_SYNC_CYCLES + 2):
        await RisingEdge(dut.clk)
    await standby_write(dut, True)
    asleep = len(loop.trace)
    await RisingEdge(dut.clk)
    await standby_write(dut, False)
    wake = len(loop.trace)
    record = await loop.until(lambda r: r.locked, COLD_LOCK_LIMIT)
    loop.stop()
    assert record is not None, "no lock after the wake"
    trace = loop.trace
    problems = []
    if not any(r.stby for r in trace[asleep:wake + 2]):
        problems.append("stby never rose")
    awake = next((k for k in range(asleep, len(trace)) if trace[k - 1].stby and not trace[k].stby),
                 None)
    preset = next((k for k, r in enumerate(trace) if r.preset), None)
    if awake is None or preset is None or preset - awake != BIAS_CYCLES:
        problems.append(f"preset came {None if awake is None or preset is None else preset - awake}"
                        f" cycles after the wake, not {BIAS_CYCLES}")
    problems += contract_problems(trace) + locked_problems(record, 16)
    if any(r.cal_fail for r in trace):
        problems.append("cal_fail rose")
    dut._log.info("standby in the bias wait: preset %.2f us after reset", preset / MICROSECOND)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def lock_ok_twenty_after_release(dut):
    """lock_ok high from the release period through the 20 periods after it, so only 19 of those
    are comparisons, and locked must not rise. At the retry's release lock_ok covers the first
    20 comparisons, and locked rises on the third edge after the last of them."""
    loop = await start_loop(dut, parameter_set("plant_tt_hot.json"), 16)
    releases = []

    def rule(record):
        if record.pfd_en and (record.cycle == 0 or not loop.trace[record.cycle - 1].pfd_en):
            releases.append(record.cycle)
        if not releases or not record.pfd_en:
            return False
        since = record.cycle - releases[-1]
        return since < LOCK_PERIODS if len(releases) == 1 else 1 <= since <= LOCK_PERIODS

    loop.lock_ok_rule = rule
    record = await loop.until(lambda r: r.locked, ACQUIRE_CYCLES + 2 * COLD_LOCK_LIMIT)
    await loop.cycles(5)
    loop.stop()
    problems = []
    if len(releases) != 2:
        problems.append(f"{len(releases)} releases, not the search and its retry")
    elif record is None:
        problems.append("no lock with 20 comparisons at the retry")
    else:
        if record.cycle - releases[1] != LOCK_PERIODS + ENABLE_DELAY:
            problems.append(f"locked rose {record.cycle - releases[1]} cycles after the retry's "
                            f"release, not {LOCK_PERIODS + ENABLE_DELAY}")
        if any(r.locked for r in loop.trace[:releases[1]]):
            problems.append("locked rose after the first release")
    assert not problems, "; ".join(problems)

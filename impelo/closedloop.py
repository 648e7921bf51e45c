"""Deck parts for the closed-loop benches: drivers, loads and the preset point."""

import re

import numpy as np

from impelo import edges
from impelo.spice import BenchError, deck, run, table

F_REF = 50e6
PERIOD = 1 / F_REF
REF_DELAY = 5e-9

MID_RAIL = 0.875
BAND_DWELL = 30e-9
CURVE_POINTS = np.round(np.linspace(0.45, 1.3, 10), 3)
# A bench that needs only the preset level runs three points of the chosen
# band around mid-rail, where the nearest band's level lies, and the whole
# curve only if the target falls outside them.
LEVEL_POINTS = np.round(MID_RAIL + np.array([-0.1, 0.0, 0.1]), 3)
CURVE_DWELL = 30e-9
# The first window opens 68 ns after the wake, so its second half comes after
# the bank's off plates have settled through their keepers. That takes about
# 80 ns at ss, 1.71 V and -40 C, and band 0 slows by 0.7% meanwhile, more than
# a band rises between two curve points below the converter's turn-on
# (doc/failures/oscillator-window-wake.md).
WAKE = 2e-9
FIRST_WINDOW = 70e-9
PRESET_DIVIDE = 16
# The prescaler resets only while it is clocked, so the dividers are released
# a few ring cycles after standby falls at 2 ns.
DIVIDER_RELEASE = 6e-9

# Bench parts outside the IP: a kit inverter pair gives the reference real
# edges, and the converter's sampling switch loads the buffer.
FIXTURE = """
.subckt bench_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt bench_adc_load clk vss
xswitch vss clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwire clk vss 50f
.ends
"""


def level(name, value, vdd):
    """A control input held at a logic level through 1 kOhm."""
    return f"v{name}_src {name}_src vss {vdd if value else 0}\nr{name} {name}_src {name} 1k\n"


def steps(name, times, values, vdd, edge=100e-12):
    """A control input that changes level at given times, through 1 kOhm."""
    points = [(0.0, values[0])]
    for when, value in zip(times, values[1:]):
        points += [(when, points[-1][1]), (when + edge, value)]
    pwl = " ".join(f"{t:.4e} {v * vdd:.4g}" for t, v in points)
    return f"v{name}_src {name}_src vss pwl({pwl})\nr{name} {name}_src {name} 1k\n"


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def reference(vdd, shift=0.0):
    """The 50 MHz reference with 100 ps edges, through the bench driver, later by the shift."""
    delay = REF_DELAY + shift
    if not 0 <= delay < PERIOD:
        raise BenchError(f"a reference shift of {shift * 1e12:.0f} ps leaves its delay outside one period")
    return (f"vref_src ref_src vss pulse(0 {vdd} {delay:.6e} 100p 100p "
            f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})\n"
            "xref_driver ref_src ref vdd vss bench_driver\n")


def oscillator_deck(corner, band_times, band_codes, vctrl_pwl, stop):
    """The oscillator with its bias and next stages, for band and curve runs."""
    vdd = corner.vdd
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xicp_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiamp_load iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvctrl_src vctrl_src vss pwl({vctrl_pwl})
rvctrl vctrl_src vctrl 1k
{steps("stby", [WAKE], [1, 0], vdd)}
"""
    for bit in range(3):
        body += steps(f"band{bit}", band_times, [(code >> bit) & 1 for code in band_codes], vdd)
    for bit, value in enumerate(bits(PRESET_DIVIDE - 12, 3)):
        body += level(f"s{bit}", value, vdd)
    body += f"""
* dividers counting, as in the running loop
{steps("div_rst", [DIVIDER_RELEASE], [1, 0], vdd)}
xvco vdd vss vctrl band0 band1 band2 stby ivco_ref vco_out vco
xpresc vdd vss vco_out mc div_rst prescaled presc
xdivctl vdd vss prescaled s0 s1 s2 div_rst mc div divctl
xclkbuf vdd vss vco_out clk_adc clkbuf
xadc clk_adc vss bench_adc_load
.save v(vco_out)
* reltol 1e-3 moves the preset vctrl by 5 mV at tt and takes a third of the time.
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
tran 10p {stop:.4e} 0 20p
wrdata oscillator.dat v(vco_out)
.endc
"""
    return deck(corner, "oscillator runs for a preset point", body)


def window_starts(count, dwell):
    """Start of each dwell window of an oscillator run."""
    return [FIRST_WINDOW + i * dwell for i in range(count)]


def windowed_frequency(time, wave, vdd, starts, dwell):
    """Mean frequency in the settled second half of each dwell window."""
    rising = edges.crossings(time, wave, vdd / 2)
    result = []
    for start in starts:
        inside = rising[(rising > start + dwell / 2) & (rising < start + dwell)]
        # Band 7 at mid-rail, slow and cold, gives three edges in a band dwell.
        if inside.size < 3:
            raise BenchError(f"oscillator gave {inside.size} edges in the window at {start:.3e} s")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


class Curve:
    """One band's tuning curve at the bench's corner."""

    def __init__(self, band, vctrl, frequency, mid_rail=None):
        if np.any(np.diff(frequency) <= 0):
            raise BenchError(f"band {band} curve is not monotonic")
        self.band = band
        self.vctrl = vctrl
        self.frequency = frequency
        # every band's frequency at mid-rail, from the run that chose this one
        self.mid_rail = mid_rail

    def vctrl_for(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise BenchError(f"{frequency / 1e6:.0f} MHz lies outside band {self.band} "
                             f"({self.frequency[0] / 1e6:.0f} to {self.frequency[-1] / 1e6:.0f} MHz)")
        return float(np.interp(frequency, self.frequency, self.vctrl))

    def gain_at(self, vctrl):
        slope = np.gradient(self.frequency, self.vctrl)
        return float(np.interp(vctrl, self.vctrl, slope))


def band_curve(corner, band, points):
    """The band's frequency at each control level, a dwell each."""
    starts = window_starts(len(points), CURVE_DWELL)
    pwl = [(0.0, points[0])]
    for when, value in zip(starts[1:], points[1:]):
        pwl += [(when, pwl[-1][1]), (when + 1e-9, value)]
    text = " ".join(f"{t:.4e} {v:.4g}" for t, v in pwl)
    run(corner, "curve", oscillator_deck(corner, [], [band], text, starts[-1] + CURVE_DWELL))
    data = table(corner.workdir / "oscillator.dat", 2)
    return windowed_frequency(data[:, 0], data[:, 1], corner.vdd, starts, CURVE_DWELL)


def preset_point(corner, target, level_only=False):
    """The band whose mid-rail frequency is nearest the target, and its curve.

    With level_only the curve may hold only LEVEL_POINTS, enough for
    vctrl_for(target) but not for a model of the band.
    """
    codes = list(range(8))
    starts = window_starts(len(codes), BAND_DWELL)
    run(corner, "bands", oscillator_deck(corner, starts[1:], codes, f"0 {MID_RAIL} 1 {MID_RAIL}",
                                         starts[-1] + BAND_DWELL))
    data = table(corner.workdir / "oscillator.dat", 2)
    mid = windowed_frequency(data[:, 0], data[:, 1], corner.vdd, starts, BAND_DWELL)
    band = int(np.argmin(np.abs(mid - target)))

    if level_only:
        frequency = band_curve(corner, band, LEVEL_POINTS)
        # Near the bottom of its range a band can run flat around mid-rail, so
        # three points that do not rise fall back to the whole curve too.
        if np.all(np.diff(frequency) > 0) and frequency[0] <= target <= frequency[-1]:
            return Curve(band, LEVEL_POINTS, frequency, mid)
    return Curve(band, CURVE_POINTS, band_curve(corner, band, CURVE_POINTS), mid)


def split_supplies(text):
    """pll.spice with each block on a supply port of its own, so each can be metered."""
    blocks = []
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower().startswith("x") and fields[1] == "vdd":
            blocks.append(fields[0].lower())
            fields[1] = f"vdd_{fields[0].lower()}"
            line = " ".join(fields)
        lines.append(line)
    text = "\n".join(lines)
    ports = " ".join(f"vdd_{name}" for name in blocks)
    text, count = re.subn(r"^\.subckt pll vdd ", f".subckt pll_metered {ports} ", text, flags=re.M)
    if count != 1 or not blocks:
        raise BenchError("pll.spice does not have the expected top-level line and instances")
    if re.search(r"^x.*\bvdd\b", text, flags=re.M | re.I):
        raise BenchError("an instance takes vdd at a port other than its first, so it cannot be metered")
    return text, blocks


def ring_start(vdd, path):
    """Initial ring levels that no inverter agrees with, so the ring runs from t = 0."""
    return f" v({path}ring1)=0 v({path}ring2)={vdd} v({path}ring3)=0"


def transient(stop, until_locked, vdd):
    """The transient command, or a run that checks each edge pair and stops once lock has held.

    until_locked is (first check, count, after): from the first check on, the
    run pauses half a period after each reference edge and takes the last
    divided edge against the last reference edge, which is the nearest pair
    while the error is within half a period. After count edges in a row within
    edges.LOCK_WINDOW it runs after more periods and stops, or stops at stop.
    """
    if until_locked is None:
        return f"tran 10p {stop:.4e} 0 25p"
    first, count, after = until_locked
    threshold = f"{vdd / 2:.4f}"
    # A failed measure keeps its old value inside a loop, so each is cleared
    # first; both edges exist from the first check on, so neither can fail.
    return f"""let check = {first:.4e}
stop when time > $&check
tran 10p {stop:.4e} 0 25p
let clean = 0
let flagged = 0
while flagged < 1
  let now = time[length(time) - 1]
  if now > {stop - PERIOD:.4e}
    break
  end
  let tref = 0
  let tdiv = 0
  meas tran tref when v(ref)={threshold} rise=last
  meas tran tdiv when v(div)={threshold} rise=last
  delete all
  if abs(tdiv - tref) <= {edges.LOCK_WINDOW:.4e}
    let clean = clean + 1
  else
    let clean = 0
  end
  if clean >= {count}
    let flagged = 1
    let check = now + {after * PERIOD:.4e}
  else
    let check = now + {PERIOD:.4e}
  end
  stop when time > $&check
  resume
end"""


def pll_deck(corner, name, band, vctrl_start, pfd_release, div_release, stop, divide=16,
             divide_after=None, step=None, save=("v(ref)", "v(div)", "v(xpll.vctrl)", "v(lock_ok)", "i(vdd)"),
             icp_code=1, reltol=None, until_locked=None, reference_shift=0.0, wake=2e-9, held=None):
    """The whole transistor loop from a preset point, with the PFD and the dividers released apart.

    The whole loop wakes from standby at wake, with vctrl, C1's top and vref
    held at vctrl_start or at held's levels (vctrl, c1, vref) until then.
    With until_locked, a triple (first
    check, count, after), the run ends after more periods once count edges in
    a row have been within the lock window, or at stop. The reference
    starts later by reference_shift, and pfd_release is not moved with it.
    """
    vdd = corner.vdd
    levels = held or {"vctrl": vctrl_start, "c1": vctrl_start, "vref": vctrl_start}
    wake = steps("stby", [wake], [1, 0], vdd)
    body = FIXTURE + f"""
vdd vdd 0 {vdd}
vss vss 0 0
{reference(vdd, reference_shift)}{wake}
{steps("pfd_en", [pfd_release], [0, 1], vdd)}
{steps("div_rst", [div_release], [1, 0], vdd)}
{level("preset", 0, vdd)}
"""
    if divide_after is None:
        for bit, value in enumerate(bits(divide - 12, 3)):
            body += level(f"s{bit}", value, vdd)
    else:
        for bit, (before, after) in enumerate(zip(bits(divide - 12, 3), bits(divide_after - 12, 3))):
            body += steps(f"s{bit}", [step], [before, after], vdd)
    for bit, value in enumerate(bits(band, 3)):
        body += level(f"band{bit}", value, vdd)
    for bit, value in enumerate(bits(icp_code, 2)):
        body += level(f"icp{bit}", value, vdd)
    vectors = " ".join(save)
    body += f"""
xpll vdd vss ref clk_adc div lock_ok s0 s1 s2 band0 band1 band2 icp0 icp1 stby pfd_en preset div_rst pll
xadc clk_adc vss bench_adc_load
.ic v(xpll.vctrl)={levels["vctrl"]:.4f} v(xpll.c1_top)={levels["c1"]:.4f} v(xpll.vref)={levels["vref"]:.4f}
.save {vectors}
* Without a 1 TOhm shunt on every node the operating point falls back to a
* transient op, which drops the .ic, because the ring's floor filter nodes hang
* on a diode through 550 kOhm. The shunt leaks 1 pA a volt.
.options rshunt=1e12 method=trap{f" reltol={reltol:g}" if reltol else ""}
.control
set num_threads=1
option klu
{transient(stop, until_locked, vdd)}
wrdata {name}.dat {vectors}
.endc
"""
    return deck(corner, f"whole transistor loop, {name} run", body, above=["cp.spice", "pll.spice"])

"""Ring bench: both ends of every band at one corner."""

import re
import numpy as np

from impelo.spice import bench, BenchError, Corner, deck, figure, run, table
from impelo.tuning import (TuningError, fit_band, range_ends, rising_crossings, settled_frequency,
                           smallest_overlap)

KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The rows need only each band's ends; the model bench draws the curves.
LEVELS = (0.45, 1.3)
BANDS = range(8)
STEPS_PER_CYCLE = 50
SKIP_CYCLES = 4
COUNT_CYCLES = 10
# Band 0 starts from a guess above what any corner has given, and each later band
# from the band before it. A run that turns out faster than its guess, or much
# slower, is repeated with the frequency it measured.
FIRST_GUESS = 2.4e9
NEXT_BAND = 0.9
SLOWEST = 0.8


def landed(netlist, name):
    """True when the netlist holds the cell with at least one device."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        return False
    body = found.group(0).splitlines()[1:-1]
    return any(line.strip()[:1].upper() in ("X", "M", "R", "C") for line in body)


def reference_source(netlist):
    """ivco_ref from the bias block if it has landed, else a kit mirror of 10 uA."""
    if landed(netlist, "bias"):
        return """
Xbias vdd 0 icp_ref iamp_ref ivco_ref vmid bias
* the other bias outputs land on diode loads like their own blocks
XPicp icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XPiamp iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Cvmid vmid 0 1p
"""
    return """
Iref vdd iref 10u
XNref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNmir ivco_ref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def output_load(netlist):
    """The prescaler and clock buffer if they have landed, else 10 fF and two kit inverters."""
    if landed(netlist, "presc") and landed(netlist, "clkbuf"):
        return """
Xpresc vdd 0 out 0 0 div presc
Cdiv div 0 5f
Xclkbuf vdd 0 out clk_adc clkbuf
Cclk clk_adc 0 50f
"""
    return """
Cload out 0 10f
Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
"""


def band_drive(corner, band):
    """The band code through kit inverter pairs, as from the register block."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    return "\n".join(
        f"Vbit{bit} bit{bit} 0 {value * corner.vdd:g}\n"
        f"Xbit{bit}a bit{bit} 0 0 vdd vdd bitn{bit} sky130_fd_sc_hd__inv_1\n"
        f"Xbit{bit}b bitn{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__inv_1"
        for bit, value in enumerate(bits))


def fixture(corner, netlist, band, vctrl, standby):
    """The oscillator with its bias, band drive, control source and loads, standby from the given source line."""
    return f"""
.include {KIT_CELLS}
Vdd vdd 0 {{vdd}}
{standby}
Rstby stby_source stby 300
* control through a resistor, as from the loop filter
Vctrl ctrl_source 0 {vctrl}
Rctrl ctrl_source vctrl 2k
Cctrl vctrl 0 500f
{band_drive(corner, band)}
{reference_source(netlist)}
Xvco vdd 0 vctrl band0 band1 band2 stby ivco_ref out vco
{output_load(netlist)}"""


def point_deck(corner, netlist, band, vctrl, guess):
    """One band at one control level, with the ring started from initial levels."""
    step = 1 / (STEPS_PER_CYCLE * guess)
    stop = (SKIP_CYCLES + COUNT_CYCLES + 1) / (SLOWEST * guess)
    name = f"ring_band{band}_{vctrl:g}v"
    wave = corner.workdir / f"{name}.txt"
    standby = "* standby held low through a logic-like source\nVstby stby_source 0 0"
    body = fixture(corner, netlist, band, f"{vctrl:g}", standby) + f"""
* Bias and control start at their operating point, so only the ring has to start.
.ic v(xvco.ring1)=0 v(xvco.ring2)={{vdd}} v(xvco.ring3)=0
.save v(out)
.options method=trap
.control
set num_threads=1
tran {step:.3g} {stop:.4g} 0 {step:.3g}
wrdata {wave} v(out)
.endc
"""
    return name, deck(corner, f"ring band {band} at {vctrl:g} V", body), wave


def measure(corner, netlist, band, vctrl, guess):
    """Settled frequency of one band at one level, repeated while the guess was poor."""
    level = 0.5 * corner.vdd
    for attempt in range(3):
        name, text, wave = point_deck(corner, netlist, band, vctrl, guess)
        run(corner, name, text)
        data = table(wave, 2)
        try:
            rate = settled_frequency(data[:, 0], data[:, 1], level, SKIP_CYCLES, COUNT_CYCLES)
        except TuningError as error:
            edges = rising_crossings(data[:, 0], data[:, 1], level)
            if edges.size < 3:
                raise BenchError(f"band {band} at {vctrl:g} V, {corner.name}: {error}") from error
            guess = (edges.size - 1) / (edges[-1] - edges[0])
            continue
        if SLOWEST * guess <= rate <= 1.02 * guess:
            return rate
        guess = rate
    raise BenchError(f"band {band} at {vctrl:g} V, {corner.name}: three runs did not fit "
                     "the ring's frequency into their time step and span")


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text()
    if not landed(netlist, "vco"):
        raise BenchError("the vco cell in the netlist holds no devices")
    bands = []
    guesses = {vctrl: FIRST_GUESS for vctrl in LEVELS}
    for band in BANDS:
        rates = []
        for vctrl in LEVELS:
            rate = measure(corner, netlist, band, vctrl, guesses[vctrl])
            guesses[vctrl] = NEXT_BAND * rate
            rates.append(rate)
        try:
            bands.append(fit_band(band, np.array(LEVELS), np.array(rates) / 1e6))
        except TuningError as error:
            raise BenchError(f"band {band} at {corner.name}: {error}") from error
    try:
        low, high = range_ends(bands)
        share, faster, slower = smallest_overlap(bands)
    except TuningError as error:
        raise BenchError(f"{corner.name}: {error}") from error
    figure("f_min_mhz", low, 1)
    figure("f_max_mhz", high, 1)
    figure("overlap_pct", 100 * share, 1)
    figure("overlap_faster_band", faster, 0)
    for band in bands:
        figure(f"band{band.code}_low_mhz", band.low, 1)
        figure(f"band{band.code}_high_mhz", band.high, 1)
        figure(f"band{band.code}_gain_mhz_per_v", band.gain, 1)


if __name__ == "__main__":
    bench(main, "ring")

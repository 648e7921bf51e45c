"""Ring bench: both ends of every band at one corner."""

import re
import numpy as np

from impelo.spice import bench, BenchError, Corner, deck, figure, run, table
from impelo.tuning import TuningError, fit_band, frequencies, range_ends, smallest_overlap

KIT_CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The rows need only each band's ends; the model bench draws the curves.
LEVELS = np.array([0.45, 1.3])
STEP = 25e-9  # each control level in band 0, longer in slower bands
SETTLE = 10e-9  # control RC and ring settle before counting
START = 2e-9  # standby released at 1 ns
BANDS = range(8)


def landed(netlist, name):
    """True when the netlist holds the cell with at least one device."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        return False
    body = found.group(0).splitlines()[1:-1]
    return any(line.strip()[:1].upper() in ("X", "M", "R", "C") for line in body)


def level_time(band):
    """Time on each control level, so every band counts about as many cycles."""
    return STEP * 1.15 ** band


def staircase(band):
    """PWL points of the control staircase, with 1 ns ramps."""
    step = level_time(band)
    points = [(0.0, LEVELS[0])]
    for index in range(1, len(LEVELS)):
        edge = START + index * step
        points += [(edge, LEVELS[index - 1]), (edge + 1e-9, LEVELS[index])]
    points.append((START + len(LEVELS) * step, LEVELS[-1]))
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points)


def windows(band):
    step = level_time(band)
    return [(START + index * step + SETTLE, START + (index + 1) * step)
            for index in range(len(LEVELS))]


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


def band_deck(corner, netlist, band):
    bits = [(band >> bit) & 1 for bit in range(3)]
    drive = "\n".join(
        f"Vbit{bit} bit{bit} 0 {value * corner.vdd:g}\n"
        f"Xbit{bit}a bit{bit} 0 0 vdd vdd bitn{bit} sky130_fd_sc_hd__inv_1\n"
        f"Xbit{bit}b bitn{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__inv_1"
        for bit, value in enumerate(bits))
    stop = START + len(LEVELS) * level_time(band)
    # 50 steps a cycle at the fastest this band reaches at ff_cold
    fastest = 2.1e9 * 0.88 ** band
    step = 1 / (50 * fastest)
    wave = corner.workdir / f"ring_band{band}.txt"
    body = f"""
.include {KIT_CELLS}
Vdd vdd 0 {{vdd}}
Vring vdd_ring 0 {{vdd}}
* standby released through a logic-like source
Vstby stby_source 0 PWL(0 {{vdd}} 1n {{vdd}} 1.1n 0)
Rstby stby_source stby 300
* control through a resistor, as from the loop filter
Vctrl ctrl_source 0 PWL({staircase(band)})
Rctrl ctrl_source vctrl 2k
Cctrl vctrl 0 500f
{drive}
{reference_source(netlist)}
Xvco vdd_ring 0 vctrl band0 band1 band2 stby ivco_ref out vco
{output_load(netlist)}
.options method=trap
.control
set num_threads=1
tran {step:.3g} {stop:.4g} 0 {step:.3g}
wrdata {wave} v(out) i(Vring)
.endc
"""
    return deck(corner, f"ring band {band}", body), wave


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text()
    if not landed(netlist, "vco"):
        raise BenchError("the vco cell in the netlist holds no devices")
    bands = []
    power = []
    for band in BANDS:
        text, wave = band_deck(corner, netlist, band)
        run(corner, f"ring_band{band}", text)
        data = table(wave, 4)
        time, out, current = data[:, 0], data[:, 1], data[:, 3]
        try:
            rates = frequencies(time, out, windows(band), 0.5 * corner.vdd)
            fit = fit_band(band, LEVELS, rates / 1e6)
        except TuningError as error:
            raise BenchError(f"band {band} at {corner.name}: {error}") from error
        bands.append(fit)
        for (start, stop), rate in zip(windows(band), rates):
            inside = (time >= start) & (time <= stop)
            supply = -np.trapezoid(current[inside], time[inside]) / (stop - start)
            power.append((abs(rate - 900e6), supply * corner.vdd * 1e3, rate))
    try:
        low, high = range_ends(bands)
        share, faster, slower = smallest_overlap(bands)
    except TuningError as error:
        raise BenchError(f"{corner.name}: {error}") from error
    figure("f_min_mhz", low, 1)
    figure("f_max_mhz", high, 1)
    figure("overlap_pct", 100 * share, 1)
    for band in bands:
        figure(f"band{band.code}_low_mhz", band.low, 1)
        figure(f"band{band.code}_high_mhz", band.high, 1)
        figure(f"band{band.code}_gain_mhz_per_v", band.gain, 1)
    nearest = min(power)
    figure("power_near_900_mw", nearest[1], 3)
    figure("power_near_900_at_mhz", nearest[2] / 1e6, 1)
    figure("overlap_faster_band", faster, 0)


if __name__ == "__main__":
    bench(main, "ring")

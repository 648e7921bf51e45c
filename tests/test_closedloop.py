import numpy as np
import pytest

from impelo.closedloop import Curve, split_supplies, windowed_frequency
from impelo.spice import BenchError


def square(frequencies, dwell, step=5e-12, vdd=1.8):
    """A square wave that changes frequency at each dwell boundary."""
    time = np.arange(0, dwell * len(frequencies), step)
    frequency = np.array(frequencies)[np.minimum((time // dwell).astype(int), len(frequencies) - 1)]
    phase = np.cumsum(frequency) * step
    return time, np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)


@pytest.mark.parametrize("order", [(800e6, 900e6), (900e6, 800e6)])
def test_windowed_frequency_reads_each_window(order):
    dwell = 40e-9
    time, wave = square(order, dwell)
    measured = windowed_frequency(time, wave, 1.8, [0.0, dwell], dwell)
    assert measured == pytest.approx(order, rel=2e-3)


def test_windowed_frequency_refuses_a_silent_window():
    time, wave = square([800e6], 40e-9)
    wave[time > 20e-9] = 0.0
    with pytest.raises(BenchError):
        windowed_frequency(time, wave, 1.8, [0.0], 40e-9)


def settling_floor(levels, starts, dwell, step=5e-12, vdd=1.8):
    """A band in its floor, rising 0.1% a level, that runs 5% fast at the wake and settles in 15 ns."""
    from impelo.closedloop import WAKE
    time = np.arange(0, starts[-1] + dwell, step)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(levels) - 1)
    frequency = np.array(levels)[index] * (1 + 0.05 * np.exp(-np.maximum(time - WAKE, 0) / 15e-9))
    phase = np.cumsum(frequency) * step
    return time, np.where(np.sin(2 * np.pi * phase) > 0, vdd, 0.0)


def test_first_window_waits_for_the_wake_settling():
    from impelo.closedloop import CURVE_DWELL, window_starts
    levels = [560e6, 560.56e6, 561.12e6]
    starts = window_starts(len(levels), CURVE_DWELL)
    time, wave = settling_floor(levels, starts, CURVE_DWELL)
    measured = windowed_frequency(time, wave, 1.8, starts, CURVE_DWELL)
    assert np.all(np.diff(measured) > 0)
    assert measured == pytest.approx(levels, rel=3e-4)


def test_windows_from_the_wake_read_the_settling():
    from impelo.closedloop import CURVE_DWELL
    levels = [560e6, 560.56e6, 561.12e6]
    starts = [10e-9 + i * CURVE_DWELL for i in range(len(levels))]
    time, wave = settling_floor(levels, starts, CURVE_DWELL)
    measured = windowed_frequency(time, wave, 1.8, starts, CURVE_DWELL)
    assert measured[1] < measured[0]


def test_curve_interpolates_and_gives_the_gain():
    vctrl = np.array([0.45, 0.85, 1.3])
    curve = Curve(3, vctrl, 600e6 + 400e6 * (vctrl - 0.45))
    assert curve.vctrl_for(800e6) == pytest.approx(0.95)
    assert curve.gain_at(0.9) == pytest.approx(400e6)


def test_curve_refuses_a_target_outside_the_band():
    vctrl = np.array([0.45, 1.3])
    curve = Curve(3, vctrl, np.array([600e6, 940e6]))
    with pytest.raises(BenchError):
        curve.vctrl_for(950e6)
    with pytest.raises(BenchError):
        curve.vctrl_for(590e6)


def test_curve_refuses_a_falling_curve():
    with pytest.raises(BenchError):
        Curve(3, np.array([0.45, 0.9, 1.3]), np.array([600e6, 700e6, 690e6]))


PLL = """* top
.subckt pll vdd vss ref out
xbias vdd vss nb bias
xlpf vctrl vss lpf
xvco vdd vss vctrl out vco
.ends pll
"""


def test_split_supplies_gives_each_block_a_port():
    text, blocks = split_supplies(PLL)
    assert blocks == ["xbias", "xvco"]
    assert ".subckt pll_metered vdd_xbias vdd_xvco vss ref out" in text
    assert "xbias vdd_xbias vss nb bias" in text
    assert "xlpf vctrl vss lpf" in text


def test_split_supplies_refuses_another_top_level():
    with pytest.raises(BenchError):
        split_supplies(PLL.replace(".subckt pll ", ".subckt top "))


def test_split_supplies_refuses_a_supply_it_cannot_meter():
    with pytest.raises(BenchError):
        split_supplies(PLL.replace("xlpf vctrl vss lpf", "xlpf vctrl vss vdd lpf"))


def test_loop_wakes_at_two_nanoseconds():
    from pathlib import Path
    from impelo.closedloop import pll_deck
    from impelo.spice import Corner
    corner = Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), "")
    text = pll_deck(corner, "lock", 3, 0.85, 25.35e-9, 23.7e-9, 255e-9)
    assert "vstby_src stby_src vss pwl(0.0000e+00 1.8 2.0000e-09 1.8 2.1000e-09 0)" in text
    assert "xvco.ring" not in text


def test_preset_oscillator_runs_the_dividers():
    from pathlib import Path
    from impelo.closedloop import oscillator_deck
    from impelo.spice import Corner
    corner = Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), "")
    text = oscillator_deck(corner, [], [3], "0 0.875 1 0.875", 100e-9)
    assert "xpresc vdd vss vco_out mc div_rst prescaled presc\n" in text
    assert "xdivctl vdd vss prescaled s0 s1 s2 div_rst mc div divctl\n" in text
    assert "vdiv_rst_src div_rst_src vss pwl(0.0000e+00 1.8 6.0000e-09 1.8 6.1000e-09 0)" in text
    assert "vs2_src s2_src vss 1.8\n" in text and "vs0_src s0_src vss 0\n" in text


@pytest.mark.parametrize("shift, delay", [
    (0.0, "5.000000e-09"),
    (-1.047e-9, "3.953000e-09"),
    (0.288e-9, "5.288000e-09"),
])
def test_reference_shift_moves_only_the_reference(shift, delay):
    from pathlib import Path
    from impelo.closedloop import pll_deck, reference
    from impelo.spice import Corner
    assert reference(1.8, shift).startswith(f"vref_src ref_src vss pulse(0 1.8 {delay} 100p 100p ")
    corner = Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."), "")
    text = pll_deck(corner, "lock", 3, 0.85, 105.35e-9, 104.3e-9, 200e-9, reference_shift=shift)
    assert f"pulse(0 1.8 {delay} " in text
    assert "vdiv_rst_src div_rst_src vss pwl(0.0000e+00 1.8 1.0430e-07 1.8 1.0440e-07 0)" in text


@pytest.mark.parametrize("shift", [-5.1e-9, 15e-9, np.nan])
def test_reference_shift_stays_within_a_period(shift):
    from impelo.closedloop import reference
    with pytest.raises(BenchError):
        reference(1.8, shift)

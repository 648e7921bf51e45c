import numpy as np
import pytest

from benches.model import metered_pump, worst_phase
from impelo.spice import BenchError

LOOP = """xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1_top vref cp
xlpf vctrl c1_top vss lpf
"""


def test_pump_gets_its_own_supply():
    text = metered_pump(LOOP)
    assert "xcp vdd_pump vss up" in text
    assert "xbias vdd vss" in text
    assert "vmeter_pump vdd vdd_pump 0" in text


def test_loop_without_a_pump_fails():
    with pytest.raises(BenchError, match="one cp instance"):
        metered_pump(LOOP.replace(" cp\n", " cp_other\n"))


def test_pump_fed_elsewhere_fails():
    with pytest.raises(BenchError, match="vdd at its first port"):
        metered_pump(LOOP.replace("xcp vdd vss", "xcp vss vdd"))


def test_worst_phase_refines_round_the_worst_point():
    # A staircase that peaks at 0.33, between the coarse points 0.25 and 0.375
    def time_at(phase):
        return (round(100 - 400 * abs(phase - 0.33)),)
    found = worst_phase(time_at, np.linspace(0, 1, 9), 4)
    best = max(found, key=lambda phase: found[phase][0])
    assert abs(best - 0.33) <= 1 / 256
    assert len(found) == 9 + 2 * 4


def test_worst_phase_keeps_the_later_of_a_tie():
    found = worst_phase(lambda phase: (1.0,), np.linspace(0, 1, 5), 2)
    assert max(found, key=lambda phase: (found[phase][0], phase)) == 1.0
    assert all(0 <= phase <= 1 for phase in found)

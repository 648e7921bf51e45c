import pytest

from benches.model import metered_pump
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

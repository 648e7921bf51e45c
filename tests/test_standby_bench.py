import pytest

from benches.standby import level_name, offset_pump
from impelo.spice import BenchError

PUMP = """* Clamped charge pump
.subckt cp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1 vref
Xamp_a vdd vss vref steer first_a steer iamp_ref ibias_a amp_en cp_amp
Xamp_b vdd vss vref rep vbn vss vdd ibias_b vdd cp_amp
.ends cp
"""


def test_offset_goes_in_series_with_op_amp_a_alone():
    lines = offset_pump(PUMP, -5e-3).splitlines()
    assert "voffset_a vref_offset_a vref dc -5.0000e-03" in lines
    assert "Xamp_a vdd vss vref_offset_a steer first_a steer iamp_ref ibias_a amp_en cp_amp" in lines
    assert "Xamp_b vdd vss vref rep vbn vss vdd ibias_b vdd cp_amp" in lines


def test_pump_without_op_amp_a_fails():
    with pytest.raises(BenchError, match="exactly one Xamp_a"):
        offset_pump(PUMP.replace("Xamp_a", "Xamp_c"), 5e-3)


def test_op_amp_a_off_vref_fails():
    with pytest.raises(BenchError, match="vref at exactly one port"):
        offset_pump(PUMP.replace("Xamp_a vdd vss vref", "Xamp_a vdd vss vmid"), 5e-3)


def test_level_names_in_millivolts():
    assert [level_name(level) for level in (0.45, 0.875, 1.3)] == ["450", "875", "1300"]

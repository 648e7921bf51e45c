import numpy as np
import pytest

from benches import pump_charge
from impelo.charge import Point, phase_error, sensitivity, settled, worst
from impelo.edges import MeasurementError
from impelo.spice import BenchError

CP = """* Clamped charge pump
.subckt cp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1 vref
Xcore vdd vss up upb dn dnb stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl steer rep vbn amp_en ibias_a ibias_b cp_core
Xamp_a vdd vss vref steer first_a steer iamp_ref ibias_a amp_en cp_amp
Xamp_b vdd vss vref rep vbn vss vdd ibias_b vdd cp_amp
.ends cp
"""


def test_charge_into_the_filter_gives_a_negative_error():
    assert phase_error(5e-15, 5, 50e-6) == pytest.approx(-20e-12)
    assert phase_error(-5e-15, 5, 50e-6) == pytest.approx(20e-12)


def test_no_current_or_no_periods_is_refused():
    with pytest.raises(MeasurementError):
        phase_error(1e-15, 5, 0.0)
    with pytest.raises(MeasurementError):
        phase_error(1e-15, 5, float("nan"))
    with pytest.raises(MeasurementError):
        phase_error(1e-15, 0, 50e-6)


def test_agreeing_windows_give_the_last():
    assert settled([-10.2e-12, -10.0e-12], [1e-4, 1.1e-4], 0.5e-12, 0.2e-3) == pytest.approx(-10.0e-12)


def test_moving_error_or_vref_is_refused():
    with pytest.raises(MeasurementError, match="error moved"):
        settled([-10e-12, -11e-12], [0.0, 0.0], 0.5e-12, 0.2e-3)
    with pytest.raises(MeasurementError, match="vref moved"):
        settled([-10e-12, -10e-12], [0.0, 0.5e-3], 0.5e-12, 0.2e-3)
    with pytest.raises(MeasurementError):
        settled([-10e-12, float("nan")], [0.0, 0.0], 0.5e-12, 0.2e-3)
    with pytest.raises(MeasurementError):
        settled([-10e-12], [0.0], 0.5e-12, 0.2e-3)


def test_worst_is_by_magnitude():
    points = [Point(0.45, 1, 12e-12, 5e-5, 0, 0), Point(1.3, 1, -20e-12, 5e-5, 0, 0)]
    assert worst(points).vctrl == 1.3
    with pytest.raises(MeasurementError):
        worst([])


def test_sensitivity_is_the_slope():
    assert sensitivity([0.0, 5e-3, -5e-3], [-7e-12, -25e-12, 11e-12]) == pytest.approx(-3.6e-9)
    with pytest.raises(MeasurementError):
        sensitivity([0.0, 0.0], [1e-12, 2e-12])


def test_range_points_cover_the_row():
    points = pump_charge.range_points()
    loop = sorted(vctrl for vctrl, code, offset in points if code == 1 and offset == 0)
    assert loop == pytest.approx([0.45, 0.55, 0.65, 0.75, 0.85, 0.875, 0.95, 1.05, 1.15, 1.25, 1.3])
    for vctrl in (0.45, 0.875, 1.3):
        codes = {code for v, code, offset in points if v == vctrl and offset == 0}
        assert codes == {0, 1, 2, 3}
    assert len(set(points)) == len(points)


def test_code_zero_settles_longest():
    assert pump_charge.periods(0) == pump_charge.CODE_ZERO_SETTLE_PERIODS + 2 * pump_charge.WINDOW_PERIODS
    assert all(pump_charge.periods(code) < pump_charge.periods(0) for code in (1, 2, 3))


def test_offset_points_step_by_five_millivolts():
    offsets = [offset for _, _, offset in pump_charge.offset_points()]
    assert offsets == pytest.approx([5e-3, 0.0, -5e-3])


def test_windows_end_the_point():
    for code in range(4):
        first, last = pump_charge.windows(code)
        assert last[1] == pytest.approx(pump_charge.periods(code) * pump_charge.PERIOD)
        assert first[1] == pytest.approx(last[0])
        assert last[0] - first[0] == pytest.approx(pump_charge.WINDOW_PERIODS * pump_charge.PERIOD)
        assert first[0] >= pump_charge.TIE_PERIODS * pump_charge.PERIOD


def test_point_deck_forces_its_own_levels():
    body, names = pump_charge.charge_deck((1.3, 2, 5e-3), 7, "Xbias", "* drivers", ["i(a)", "i(b)"],
                                          "cp_copy.spice", "m.txt")
    lines = body.splitlines()
    assert "Vforce force 0 dc 1.3" in lines
    assert "Vicp0 icp0_src 0 dc 0" in lines
    assert "Vicp1 icp1_src 0 dc {vdd}" in lines
    assert ".ic v(vref)=1.3" in lines
    assert len(names) == 10 and all(name.endswith("p7") for name in names)
    assert lines[-2].endswith(">> m.txt")


def test_offset_source_sits_in_op_amp_a_input_alone():
    text = pump_charge.with_offset(CP, 5e-3)
    lines = text.splitlines()
    amp_a = next(line for line in lines if line.lower().startswith("xamp_a"))
    amp_b = next(line for line in lines if line.lower().startswith("xamp_b"))
    assert amp_a.split()[3] == "vref_amp_a"
    assert amp_b.split()[3] == "vref"
    assert "Vamp_a_offset vref_amp_a vref dc 0.005" in lines


def test_offset_source_needs_op_amp_a():
    with pytest.raises(BenchError):
        pump_charge.with_offset(CP.replace("Xamp_a", "Xamp_c"), 0.0)
    with pytest.raises(BenchError):
        pump_charge.with_offset(CP.replace("Xamp_a vdd vss vref", "Xamp_a vdd vss vin"), 0.0)


def point_values(points, errors, icp=50e-6, drift=0.0):
    values = {}
    for k, error in enumerate(errors):
        for window in range(2):
            charge = -(error + (drift if window == 0 else 0)) * icp * pump_charge.WINDOW_PERIODS
            values.update({f"qw{window}p{k}": charge, f"upw{window}p{k}": -icp, f"dnw{window}p{k}": icp,
                           f"vrw{window}p{k}": 1e-4, f"stw{window}p{k}": 2e-3})
    return values


def test_point_results_and_sensitivity():
    points = pump_charge.offset_points()
    results = pump_charge.point_results(point_values(points, [-25e-12, -7e-12, 11e-12]), points)
    assert [point.error for point in results] == pytest.approx([-25e-12, -7e-12, 11e-12])
    assert results[0].icp == pytest.approx(50e-6)
    assert pump_charge.offset_sensitivity(list(zip(results, points))) == pytest.approx(-3.6e-9)


def test_an_unsettled_point_fails():
    points = pump_charge.offset_points()
    with pytest.raises(BenchError, match="not settled"):
        pump_charge.point_results(point_values(points, [-25e-12, -7e-12, 11e-12], drift=2e-12), points)


def test_running_offset_is_the_unforced_middle():
    points = pump_charge.offset_points()
    results = pump_charge.point_results(point_values(points, [-25e-12, -7e-12, 11e-12]), points)
    assert pump_charge.running_offset(list(zip(results, points))) == pytest.approx(2e-3)
    with pytest.raises(BenchError):
        pump_charge.running_offset(list(zip(results, points))[::2])

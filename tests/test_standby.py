import numpy as np
import pytest

from impelo.edges import MeasurementError
from impelo.standby import at_release, worst

TIME = np.linspace(0, 10e-9, 11)
VCTRL = np.full(11, 0.9)


def test_reads_each_node_less_vctrl_between_samples():
    steer = 0.9 + np.linspace(0, 10e-3, 11)
    vref = np.full(11, 0.898)
    found = at_release(TIME, VCTRL, {"steer": steer, "vref": vref}, 2.5e-9)
    assert found["steer"] == pytest.approx(2.5e-3)
    assert found["vref"] == pytest.approx(-2e-3)


def test_settled_level_comes_off_its_node_alone():
    steer = np.full(11, 0.905)
    vref = np.full(11, 0.901)
    found = at_release(TIME, VCTRL, {"steer": steer, "vref": vref}, 5e-9, settled={"steer": 5e-3})
    assert found["steer"] == pytest.approx(0.0, abs=1e-12)
    assert found["vref"] == pytest.approx(1e-3)


def test_release_at_the_last_sample_is_read():
    found = at_release(TIME, VCTRL, {"vref": VCTRL + 1e-3}, TIME[-1])
    assert found["vref"] == pytest.approx(1e-3)


@pytest.mark.parametrize("release", [TIME[0], -1e-9, 10.1e-9, float("nan")])
def test_release_outside_the_record_fails(release):
    with pytest.raises(MeasurementError, match="outside the record"):
        at_release(TIME, VCTRL, {"vref": VCTRL}, release)


def test_no_node_fails():
    with pytest.raises(MeasurementError, match="no node"):
        at_release(TIME, VCTRL, {}, 5e-9)


def test_settled_level_of_a_missing_node_fails():
    with pytest.raises(MeasurementError, match="no record of steer"):
        at_release(TIME, VCTRL, {"vref": VCTRL}, 5e-9, settled={"steer": 5e-3})


def test_node_of_another_length_fails():
    with pytest.raises(MeasurementError, match="differ in length"):
        at_release(TIME, VCTRL, {"steer": VCTRL[:-1]}, 5e-9)


def test_node_that_is_not_finite_fails():
    steer = VCTRL.copy()
    steer[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        at_release(TIME, VCTRL, {"steer": steer}, 5e-9)


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError, match="increasing"):
        at_release(TIME[::-1], VCTRL, {"vref": VCTRL}, 5e-9)


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert worst({"450": 1e-3, "875": -4e-3, "1300": 3e-3}) == ("875", -4e-3)


def test_worst_tie_goes_to_the_first():
    assert worst({"450": -2e-3, "875": 2e-3}) == ("450", -2e-3)


def test_worst_of_nothing_or_not_finite_fails():
    with pytest.raises(MeasurementError, match="no value"):
        worst({})
    with pytest.raises(MeasurementError, match="not finite"):
        worst({"450": float("inf")})

import numpy as np
import pytest

from impelo.mismatch import MismatchError, worst_mismatch

VCTRL = np.round(np.arange(0.45, 1.3001, 0.05), 3)


def test_known_worst_and_place():
    iup = np.full(VCTRL.size, 50e-6)
    idn = iup.copy()
    idn[5] = 50.3e-6
    result = worst_mismatch(VCTRL, iup, idn, 50e-6)
    assert result.worst_pct == pytest.approx(0.6, rel=1e-9)
    assert result.at_vctrl == pytest.approx(0.7)


def test_sign_of_difference_does_not_matter():
    iup = np.full(VCTRL.size, 50e-6)
    idn = iup.copy()
    iup[3] = 50.2e-6
    idn[12] = 50.4e-6
    result = worst_mismatch(VCTRL, iup, idn, 50e-6)
    assert result.worst_pct == pytest.approx(0.8)
    assert result.at_vctrl == pytest.approx(VCTRL[12])


def test_worst_in_both_orders():
    iup = np.full(VCTRL.size, 50e-6)
    first = iup.copy()
    first[2] = 50.1e-6
    first[15] = 50.5e-6
    second = iup.copy()
    second[2] = 50.5e-6
    second[15] = 50.1e-6
    assert worst_mismatch(VCTRL, iup, first, 50e-6).at_vctrl == pytest.approx(VCTRL[15])
    assert worst_mismatch(VCTRL, iup, second, 50e-6).at_vctrl == pytest.approx(VCTRL[2])
    assert worst_mismatch(VCTRL, iup, second, 50e-6).worst_pct == pytest.approx(1.0)


def test_share_of_the_point_current():
    iup = np.full(VCTRL.size, 100e-6)
    idn = iup * 1.005
    icp = (iup + idn) / 2
    result = worst_mismatch(VCTRL, iup, idn, icp)
    assert result.worst_pct == pytest.approx(0.5 / 1.0025, rel=1e-6)


def test_points_outside_the_range_are_ignored():
    vctrl = np.concatenate(([0.3], VCTRL, [1.5]))
    iup = np.full(vctrl.size, 50e-6)
    idn = iup.copy()
    idn[0] = 60e-6
    idn[-1] = 60e-6
    idn[4] = 50.25e-6
    result = worst_mismatch(vctrl, iup, idn, 50e-6)
    assert result.worst_pct == pytest.approx(0.5)
    assert result.at_vctrl == pytest.approx(vctrl[4])


def test_range_not_covered():
    iup = np.full(VCTRL.size - 2, 50e-6)
    with pytest.raises(MismatchError, match="cover"):
        worst_mismatch(VCTRL[:-2], iup, iup, 50e-6)


@pytest.mark.parametrize("bad", [[], None, "abc", [1e-6, np.nan], [[1e-6]]])
def test_garbled_input(bad):
    with pytest.raises(MismatchError):
        worst_mismatch(VCTRL, bad, np.full(VCTRL.size, 50e-6), 50e-6)


def test_length_mismatch():
    iup = np.full(VCTRL.size, 50e-6)
    with pytest.raises(MismatchError, match="points"):
        worst_mismatch(VCTRL, iup, iup[:-1], 50e-6)


def test_raw_sink_current_is_refused():
    iup = np.full(VCTRL.size, 50e-6)
    with pytest.raises(MismatchError, match="positive"):
        worst_mismatch(VCTRL, iup, -iup, 50e-6)


def test_zero_pump_current_is_refused():
    iup = np.full(VCTRL.size, 50e-6)
    with pytest.raises(MismatchError, match="positive"):
        worst_mismatch(VCTRL, iup, iup, 0.0)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from preset import Timing, sensed  # noqa: E402
from impelo.spice import BenchError  # noqa: E402

LOOP = ("xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias\n"
        "xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1_top vref cp\n")


def test_sensed_moves_only_the_bias_output_behind_the_source():
    text = sensed(LOOP)
    assert "xbias vdd vss icp_ref_bias iamp_ref ivco_ref vmid bias\n" in text
    assert " icp_ref iamp_ref icp0 " in text
    assert text.endswith("vicp_sense icp_ref icp_ref_bias 0\n")


@pytest.mark.parametrize("loop", ["", LOOP + LOOP.splitlines()[0] + "\n",
                                  LOOP.replace("vss icp_ref iamp_ref ivco", "vss icp iamp_ref ivco")])
def test_sensed_refuses_a_loop_without_one_bias(loop):
    with pytest.raises(BenchError):
        sensed(loop)


def test_release_is_75_cycles_after_the_ramp():
    timing = Timing(10e-6)
    assert timing.preset_start == pytest.approx(11e-6)
    assert timing.trial == pytest.approx(11.5e-6)
    assert timing.stop == pytest.approx(11.6e-6)


@pytest.mark.parametrize("ramp", [0.0, -1e-6, float("nan")])
def test_a_ramp_that_is_not_one_fails(ramp):
    with pytest.raises(BenchError):
        Timing(ramp)

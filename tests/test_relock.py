import pytest

from benches.relock import model_curve, printed
from impelo.spice import BenchError


def test_printed_takes_the_last_value():
    log = "relock_us = 1.2\nrelock_n = 12\nrelock_n = 15\n"
    assert printed(log, "relock_n") == 15


def test_printed_figure_missing_raises():
    with pytest.raises(BenchError, match="no relock_n"):
        printed("relock_us = 1.2\n", "relock_n")


def test_model_curve_is_found_by_code():
    parameters = {"bands": [{"code": 1, "volts": [0.5], "hertz": [1e9]}, {"code": 0, "volts": [0.5], "hertz": [2e9]}]}
    assert model_curve(parameters, 0)["hertz"] == [2e9]
    with pytest.raises(BenchError, match="band 3"):
        model_curve(parameters, 3)

import numpy as np
import pytest

from benches.lock import check_start
from impelo.spice import BenchError


@pytest.mark.parametrize("error", [1e-9, 0.81e-9, 1.19e-9])
def test_start_within_the_tolerance_passes(error):
    check_start(error)


@pytest.mark.parametrize("error", [-1e-9, 2e-9, 0.5e-9, 0.79e-9, 1.21e-9, -47e-12, np.nan])
def test_start_off_one_nanosecond_fails(error):
    with pytest.raises(BenchError):
        check_start(error)

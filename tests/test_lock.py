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


def tracking_record(static=-8e-12, count=60):
    """A settling record whose every period's net charge is Icp times its error less the static one."""
    from impelo.edges import PhaseErrors
    from impelo.model import Filter
    from impelo.closedloop import PERIOD
    from benches.loop import QUIET

    icp, loop_filter = 50e-6, Filter(r=10e3, c1=40e-12, c2=1.6e-12)
    reference = 100e-9 + PERIOD * np.arange(count)
    error = static + 60e-12 * 0.9 ** np.arange(count)
    steps = icp * (error[:-1] - static) / (loop_filter.c1 + loop_filter.c2)
    samples = reference - QUIET
    level = 0.84 + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.concatenate([[0.0], samples, [samples[-1] + PERIOD]])
    vctrl = np.concatenate([[0.84], level, [level[-1]]])
    errors = PhaseErrors(time=reference, error=error, reference_index=np.arange(count))
    return time, vctrl, errors, icp, loop_filter


def test_tracking_figures_read_the_same_twenty_edges():
    from benches.lock import tracking_figures

    time, vctrl, errors, icp, loop_filter = tracking_record()
    flag = errors.time[-30]
    tracking, balance = tracking_figures(time, vctrl, vctrl, errors, flag, icp, loop_filter)
    assert tracking == pytest.approx(np.mean(errors.error[-21:-1]))
    assert balance == pytest.approx(-8e-12, abs=1e-16)


def test_tracking_figures_need_twenty_one_edges_after_the_flag():
    from benches.lock import tracking_figures

    time, vctrl, errors, icp, loop_filter = tracking_record()
    with pytest.raises(BenchError):
        tracking_figures(time, vctrl, vctrl, errors, errors.time[-21], icp, loop_filter)


def test_long_run_reads_the_twenty_periods_before_an_edge():
    from benches.lock_long import window
    from impelo.splitloop import period_charges
    from benches.loop import QUIET

    time, vctrl, errors, icp, loop_filter = tracking_record()
    charges = period_charges(time, vctrl, vctrl, errors.time - QUIET, loop_filter)
    mean, balance = window(errors, charges, icp, 40)
    assert mean == pytest.approx(np.mean(errors.error[20:40]))
    assert balance == pytest.approx(-8e-12, abs=1e-16)

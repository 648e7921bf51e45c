import subprocess

import numpy as np
import pytest

from benches.loop import PERIOD, QUIET, settled_transient
from impelo.model import Filter

FILTER = Filter(r=10e3, c1=40e-12, c2=1.6e-12)
LIMIT = 3e-12 * 20 * 50e-6
# Half a period after the reference edges, as in the bench
FIRST_EDGE = 5.05e-9
EARLIEST = FIRST_EDGE + 60.5 * PERIOD
STOP = FIRST_EDGE + 200.5 * PERIOD
TAU = 0.3e-6


def run_toy(tmp_path, lag, earliest=EARLIEST, tau=TAU, early_lag=None, until=0.0):
    """The settling stop on ideal sources: vctrl and C1 settle exponentially, div lags ref by lag.

    With early_lag, div lags by that until the given time.
    """
    early_lag = lag if early_lag is None else early_lag
    text = f"""* settling stop on ideal sources
vref ref 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)
vlate late 0 pulse(0 1.8 {5e-9 + lag:.4e} 100p 100p 9.9n 20n)
vearly early 0 pulse(0 1.8 {5e-9 + early_lag:.4e} 100p 100p 9.9n 20n)
bdiv div 0 v=time < {until:.4e} ? v(early) : v(late)
bvctrl vctrl 0 v=0.9 + 0.1 * exp(-time / {tau:.4e})
bc1 c1_top 0 v=0.9 + 0.05 * exp(-time / {tau:.4e})
.options method=trap
.control
{settled_transient(earliest, STOP, LIMIT, FILTER, 1.8)}
wrdata toy.dat v(vctrl)
.endc
.end
"""
    (tmp_path / "toy.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return np.loadtxt(tmp_path / "toy.dat", ndmin=2)[-1, 0]


def charge(reference_edge, tau=TAU):
    """Net charge of the 20 periods before this reference edge's quiet point."""
    late = reference_edge - QUIET
    early = late - 20 * PERIOD
    return (FILTER.c1 * 0.05 + FILTER.c2 * 0.1) * (np.exp(-late / tau) - np.exp(-early / tau))


def first_settled(start, tau=TAU):
    """The first reference edge from start on whose 20 periods are within the charge limit."""
    edge = FIRST_EDGE + PERIOD * np.ceil((start - FIRST_EDGE) / PERIOD)
    while abs(charge(edge, tau)) > LIMIT:
        edge += PERIOD
    return edge


def test_run_stops_at_the_first_settled_period(tmp_path):
    end = run_toy(tmp_path, 20e-12)
    expected = first_settled(EARLIEST)
    assert expected > EARLIEST + 5 * PERIOD
    assert expected + PERIOD / 2 <= end < expected + PERIOD / 2 + 1e-9


def test_run_stops_no_earlier_than_its_shortest_length(tmp_path):
    end = run_toy(tmp_path, 20e-12, tau=0.05e-6)
    assert first_settled(0, tau=0.05e-6) < EARLIEST - 10 * PERIOD
    assert EARLIEST <= end < EARLIEST + 1e-9


def test_run_that_settles_only_at_its_limit_stops_there(tmp_path):
    end = run_toy(tmp_path, 20e-12, tau=1e-6)
    assert first_settled(EARLIEST, tau=1e-6) > STOP
    assert end == pytest.approx(STOP, abs=1e-10)


@pytest.mark.parametrize("lag", [150e-12, -150e-12])
def test_run_outside_the_lock_window_goes_to_its_limit(tmp_path, lag):
    assert run_toy(tmp_path, lag) == pytest.approx(STOP, abs=1e-10)


@pytest.mark.parametrize("edges_back, stops_late", [(21, False), (22, False), (20, True), (5, True)])
def test_first_check_counts_the_locked_edges_before_it(tmp_path, edges_back, stops_late):
    # div lags outside the window until just after the reference edge that
    # lies edges_back periods before the earliest stop's edge.
    last_edge = EARLIEST - PERIOD / 2
    until = last_edge - (edges_back - 0.5) * PERIOD
    end = run_toy(tmp_path, 20e-12, tau=0.05e-6, early_lag=150e-12, until=until)
    if stops_late:
        assert end == pytest.approx(last_edge + (21 - edges_back) * PERIOD + PERIOD / 2, abs=1e-9)
    else:
        assert EARLIEST <= end < EARLIEST + 1e-9

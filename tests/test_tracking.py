import numpy as np
import pytest

from benches import scf
from impelo.edges import MeasurementError
from impelo.spice import BenchError
from impelo.tracking import FIT_PERIODS, removal_per_period, slowest


def decay(start, rate, level=0.0, periods=FIT_PERIODS):
    """vref less vctrl at the start and after each period, settling to level."""
    return level + (start - level) * (1 - rate) ** np.arange(periods + 1)


def test_a_geometric_decay_gives_its_rate():
    assert removal_per_period(decay(20e-3, 0.2)) == pytest.approx(0.2, rel=1e-9)


def test_the_settled_level_does_not_move_the_rate():
    assert removal_per_period(decay(-20e-3, 0.15, level=0.4e-3)) == pytest.approx(0.15, rel=1e-9)


def test_a_small_ripple_on_the_samples_moves_the_rate_little():
    ripple = 5e-6 * np.where(np.arange(FIT_PERIODS + 1) % 2, 1, -1)
    assert removal_per_period(decay(20e-3, 0.2) + ripple) == pytest.approx(0.2, abs=0.005)


def test_only_the_first_periods_are_fitted():
    errors = np.append(decay(20e-3, 0.2), [1.0, -1.0])
    assert removal_per_period(errors) == pytest.approx(0.2, rel=1e-9)


def test_an_error_that_grows_is_refused():
    with pytest.raises(MeasurementError, match="away from vctrl"):
        removal_per_period(20e-3 * 1.05 ** np.arange(FIT_PERIODS + 1))


def test_an_error_that_stops_is_refused():
    errors = decay(20e-3, 0.2)
    errors[6:] = errors[5]
    with pytest.raises(MeasurementError, match="period 6"):
        removal_per_period(errors)


def test_an_overshoot_is_refused():
    errors = decay(20e-3, 0.2)
    errors[4] = -1e-3
    with pytest.raises(MeasurementError, match="period 5"):
        removal_per_period(errors)


def test_steps_that_grow_are_refused():
    steps = -1e-4 * 1.1 ** np.arange(FIT_PERIODS)
    with pytest.raises(MeasurementError, match="does not decay"):
        removal_per_period(np.concatenate([[20e-3], 20e-3 + np.cumsum(steps)]))


def test_a_start_on_vctrl_is_refused():
    with pytest.raises(MeasurementError, match="no error"):
        removal_per_period(np.zeros(FIT_PERIODS + 1))


def test_a_short_or_broken_series_is_refused():
    with pytest.raises(MeasurementError, match="at least"):
        removal_per_period(decay(20e-3, 0.2)[:-1])
    errors = decay(20e-3, 0.2)
    errors[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        removal_per_period(errors)


def test_slowest_takes_the_smallest_rate():
    assert slowest({"a": 0.2, "b": 0.12, "c": 0.18}) == ("b", 0.12)
    with pytest.raises(MeasurementError):
        slowest({})


FILTER = """
.subckt cp_scf vdd vss ref stby preset vmid vctrl c1 vref
xns2 cs p2 vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF sampling
xch vref vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF holding
cwire_vref vref vss 10f
.ends cp_scf
"""


def test_the_capacitors_are_told_apart_by_the_vref_port():
    found = scf.capacitors(FILTER)
    assert found["sampling"] == ["xcs", "cs", "vss", "sky130_fd_pr__cap_mim_m3_1", "w=6.9", "l=6.9"]
    assert found["holding"] == ["xch", "vref", "vss", "sky130_fd_pr__cap_mim_m3_1", "w=14", "l=14"]


def test_a_filter_without_its_holding_capacitor_is_refused():
    with pytest.raises(BenchError, match="MIM"):
        scf.capacitors(FILTER.replace("xch vref vss", "xch other vss"))
    with pytest.raises(BenchError, match="missing"):
        scf.capacitors(FILTER.replace("cp_scf", "cp_other"))


def test_the_points_cover_the_range_every_tenth_of_a_volt():
    assert list(scf.POINTS) == [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.3]
    assert len(scf.tags()) == 2 * len(scf.POINTS)


def test_every_sample_falls_late_in_phase_1():
    for when in scf.sample_times(FIT_PERIODS):
        since_edge = (when - scf.FIRST_EDGE) % scf.PERIOD
        assert scf.PERIOD / 2 < since_edge < scf.PERIOD


def measured(rate=0.2, level=0.0):
    values = {}
    for tag, value, start in scf.tags():
        for k, error in enumerate(decay(start, rate, level)):
            values[f"e{tag}k{k}"] = error
    return values


def test_the_bench_fits_every_start():
    errors = scf.errors_of(measured(level=0.2e-3))
    rates = scf.rates(errors)
    assert set(rates) == {tag for tag, _, _ in scf.tags()}
    assert min(rates.values()) == pytest.approx(0.2, rel=1e-9)


def test_a_start_that_began_elsewhere_is_refused():
    values = measured()
    values["ep3uk0"] = 5e-3
    with pytest.raises(BenchError, match="began"):
        scf.errors_of(values)


def test_a_start_that_does_not_shrink_names_its_point():
    values = measured()
    for k in range(FIT_PERIODS + 1):
        values[f"ep6dk{k}"] = -20e-3
    with pytest.raises(BenchError, match=r"-20 mV at 1.05 V"):
        scf.rates(scf.errors_of(values))


def test_the_deck_reads_every_start_at_every_period():
    deck, names = scf.filter_deck("* drivers")
    assert len(names) == len(scf.tags()) * (FIT_PERIODS + 1)
    assert deck.count(" cp_scf") == len(scf.tags())
    assert "v(vref p0u)" not in deck and "v(vrefp0u)=0.4700" in deck and "v(vrefp0d)=0.4300" in deck

import numpy as np
import pytest

from impelo import model
from impelo.edges import lock, static_phase_error, step_response

GAIN = model.LinearGain(f0=750e6, kvco=250e6, v0=0.8)
PERIOD = 1 / model.F_REF


# Filter

def test_filter_holds_the_charge_it_is_given():
    loop_filter = model.Filter(r=16e3, c1=26e-12, c2=1e-12)
    state = model.settle_state(loop_filter, 0.7)
    state = model.advance(loop_filter, state, 50e-6, 2e-9)
    state = model.advance(loop_filter, state, 0.0, 2e-6)
    assert model.control_voltage(loop_filter, state) == pytest.approx(0.7 + 100e-15 / 27e-12,
                                                                      abs=1e-9)


def test_filter_matches_a_fine_integration():
    loop_filter = model.Filter(r=16e3, c1=26e-12, c2=1e-12)
    c2, c1 = 0.7, 0.7
    dt = 1e-12
    for k in range(30000):
        current = 50e-6 if k < 5000 else 0.0
        flow = (c2 - c1) / loop_filter.r
        c2 += (current - flow) / loop_filter.c2 * dt
        c1 += flow / loop_filter.c1 * dt
    state = model.settle_state(loop_filter, 0.7)
    state = model.advance(loop_filter, state, 50e-6, 5e-9)
    state = model.advance(loop_filter, state, 0.0, 25e-9)
    assert model.control_voltage(loop_filter, state) == pytest.approx(c2, abs=2e-5)
    assert state.across == pytest.approx(c2 - c1, abs=2e-5)


def test_short_pulse_lands_on_c2():
    loop_filter = model.Filter(r=16e3, c1=26e-12, c2=1e-12)
    state = model.advance(loop_filter, model.settle_state(loop_filter, 0.0), 50e-6, 10e-12)
    assert model.control_voltage(loop_filter, state) == pytest.approx(500e-18 / 1e-12, rel=2e-3)


# Loop gain

def test_sized_filter_crosses_where_asked():
    loop_filter = model.size_filter(2e6, 50e-6, 250e6, 15, 25)
    found = model.margin(loop_filter, 50e-6, 250e6, 15, hold=False)
    assert found.crossover == pytest.approx(2e6, rel=1e-6)
    m = np.sqrt(26)
    lead = np.degrees(np.arctan(m) - np.arctan(1 / m))
    assert found.phase_margin == pytest.approx(lead, abs=1e-4)


def test_hold_costs_half_a_reference_period():
    loop_filter = model.size_filter(2e6, 50e-6, 250e6, 15, 25)
    bare = model.margin(loop_filter, 50e-6, 250e6, 15, hold=False)
    held = model.margin(loop_filter, 50e-6, 250e6, 15, hold=True)
    assert bare.phase_margin - held.phase_margin == pytest.approx(7.2, abs=0.1)
    assert held.crossover == pytest.approx(2e6, rel=0.005)


def test_crossover_follows_the_loop_gain():
    loop_filter = model.size_filter(2e6, 50e-6, 250e6, 15, 25)
    base = model.margin(loop_filter, 50e-6, 250e6, 15, hold=False)
    doubled = model.margin(loop_filter, 50e-6, 500e6, 15, hold=False)
    halved = model.margin(loop_filter, 50e-6, 250e6, 30, hold=False)
    assert doubled.crossover > 1.6 * base.crossover
    assert halved.crossover < base.crossover / 1.6


def test_chosen_filter_keeps_its_margin():
    for scale in (1 / 1.4, 1.0, 1.4):
        found = model.margin(model.FILTER, model.ICP * scale)
        assert found.phase_margin >= 56
    assert model.margin().phase_margin == pytest.approx(60, abs=1.5)
    assert model.margin().crossover == pytest.approx(2e6, rel=0.05)


@pytest.mark.parametrize("latency", [0.0, 2e-9])
def test_sampled_margin_without_c2_matches_its_closed_form(latency):
    # With C2 gone each packet steps the phase by K R Q and then ramps it, so the
    # sampled gain is a T (T z / (z - 1)^2 + tau / (z - 1)) with tau = R C1 less
    # the latency. On the unit circle its margin is
    # atan(tau sin wT / (T + tau (1 - cos wT))), and we set a for a chosen crossover.
    loop_filter = model.Filter(r=10e3, c1=40e-12, c2=40e-12 * 1e-9)
    crossover = 2e6
    theta = 2 * np.pi * crossover * PERIOD
    tau = loop_filter.r * loop_filter.c1 - latency
    sine = np.sin(theta / 2)
    real = PERIOD / (4 * sine**2) + tau / 2
    imaginary = tau * np.cos(theta / 2) / (2 * sine)
    a = 1 / (PERIOD * np.hypot(real, imaginary))
    icp = a * 16 * loop_filter.total / 250e6
    found = model.sampled_margin(loop_filter, icp, 250e6, 16, latency=latency)
    assert found.crossover == pytest.approx(crossover, rel=1e-6)
    expected = np.degrees(np.arctan(tau * np.sin(theta) / (PERIOD + tau * (1 - np.cos(theta)))))
    assert found.phase_margin == pytest.approx(expected, abs=1e-3)


def test_sampled_gain_sums_the_impulse_response():
    loop_filter = model.Filter(r=10e3, c1=40e-12, c2=1.6e-12)
    frequency, latency = 1.3e6, 3e-9
    # Outside the unit circle the sum converges, so we compare there.
    z = 1.01 * np.exp(2j * np.pi * frequency * PERIOD)
    k = np.arange(1, 20000)
    t = k * PERIOD - latency
    tau_zero = loop_filter.r * loop_filter.c1
    tau_pole = loop_filter.r * loop_filter.series
    gain = 50e-6 * 250e6 / (16 * loop_filter.total)
    response = gain * (t + (tau_zero - tau_pole) * (1 - np.exp(-t / tau_pole)))
    summed = PERIOD * np.sum(response * z ** -k.astype(float))
    closed = model.sampled_loop_gain(np.log(z) / (2j * np.pi * PERIOD), loop_filter, 50e-6, 250e6, 16,
                                     latency=latency)
    assert closed == pytest.approx(summed, rel=1e-6)


def test_sampled_margin_nears_the_continuous_margin_for_a_slow_loop():
    # The pump acts on the phase error at the edge that measures it, so sampling
    # costs no half-period delay, only terms of second order in w T.
    loop_filter = model.size_filter(0.2e6, 50e-6, 250e6, 15, 25)
    bare = model.margin(loop_filter, 50e-6, 250e6, 15, hold=False)
    sampled = model.sampled_margin(loop_filter, 50e-6, 250e6, 15)
    assert sampled.crossover == pytest.approx(bare.crossover, rel=1e-3)
    assert sampled.phase_margin == pytest.approx(bare.phase_margin, abs=0.05)


def test_margin_refuses_a_loop_that_never_crosses():
    with pytest.raises(ValueError):
        model.margin(model.FILTER, 1e-12)


# Loop transient

def test_phase_step_settles_to_zero():
    vctrl = model.locked_vctrl(GAIN, 15)
    assert vctrl == pytest.approx(0.8, abs=1e-9)
    run = model.simulate(200, GAIN, 15, vctrl, offset=1e-9)
    assert run.phase_error[0] == pytest.approx(1e-9, abs=20e-12)
    assert run.vctrl[1] > vctrl  # div lags, so the pump raises vctrl
    assert abs(run.phase_error[-1]) < 0.1e-12
    assert run.vctrl[-1] == pytest.approx(vctrl, abs=1e-6)
    found = lock(run.error_time, run.phase_error)
    assert found is not None and found.holds


def test_phase_step_response_of_the_chosen_loop():
    vctrl = model.locked_vctrl(GAIN, 15)
    early = model.simulate(150, GAIN, 15, vctrl, offset=-1e-9)
    late = model.simulate(150, GAIN, 15, vctrl, offset=1e-9)
    # The early start sees one more divided edge, at the end of the record. A late
    # edge comes after 1 ns of pump current, so the first errors differ by 8 ps.
    assert early.phase_error[:150] == pytest.approx(-late.phase_error[:150], abs=10e-12)
    result = step_response(late.error_time, late.phase_error, 0.0, initial=1e-9, final=0.0)
    # A 60 degree type-II loop at 2 MHz settles in about 0.7 us with 10 to 15% overshoot.
    assert 0.08 < result.overshoot < 0.2
    assert 0.4e-6 < result.settling_time < 1.0e-6


@pytest.mark.parametrize("up, down, expected", [(50.5e-6, 50e-6, -3e-12),
                                                (50e-6, 50.5e-6, +3e-12)])
def test_mismatch_in_the_reset_pulse_sets_the_static_error(up, down, expected):
    # In lock the charges balance, so the longer pulse is on the weaker side
    # and the error is the reset delay times the mismatch.
    pump = model.Pump(up=up, down=down, reset=300e-12)
    run = model.simulate(300, GAIN, 15, 0.8, offset=0.0, pump=pump)
    assert static_phase_error(run.phase_error, 20) == pytest.approx(
        expected * 50e-6 / min(up, down), abs=0.05e-12)


def test_divide_step_moves_the_frequency():
    vctrl = model.locked_vctrl(GAIN, 16)
    run = model.simulate(300, GAIN, lambda cycle: 16 if cycle < 20 else 17, vctrl)
    assert run.frequency[0] == pytest.approx(16 * model.F_REF, rel=1e-9)
    assert run.frequency[-1] == pytest.approx(17 * model.F_REF, rel=1e-6)
    # The first 17-cycle count starts at reference edge 20, whose period already
    # holds the first pump pulse, so the step is taken there.
    result = step_response(run.reference_edges[:-1], run.frequency, 20 * PERIOD,
                           final=17 * model.F_REF)
    assert result.initial == pytest.approx(16 * model.F_REF, rel=1e-9)
    assert 0.1 < result.overshoot < 0.2
    assert run.vctrl[-1] - vctrl == pytest.approx(0.2, abs=1e-5)
    assert lock(run.error_time, run.phase_error).index == 0
    after = run.error_time > 21 * PERIOD
    found = lock(run.error_time[after], run.phase_error[after])
    assert found.holds and found.time > 21 * PERIOD
    assert np.max(np.abs(run.phase_error[after])) > 1e-9


def test_large_frequency_error_slips_cycles_and_then_locks():
    curve = model.TabulatedGain(volts=(0.0, 0.45, 1.3, 1.8), hertz=(400e6, 600e6, 900e6, 950e6))
    target = model.locked_vctrl(curve, 12)
    run = model.simulate(600, curve, 12, 1.25)
    # The divided clock starts about 4.7 MHz fast, so the error wraps before lock.
    assert np.max(np.abs(run.phase_error)) > 9e-9
    found = lock(run.error_time, run.phase_error)
    assert found.holds
    assert run.vctrl[-1] == pytest.approx(target, abs=1e-4)


def test_acquire_without_lock_bounds_the_lock_time_by_its_record():
    curve = model.TabulatedGain(volts=(0.0, 0.45, 1.3, 1.8), hertz=(400e6, 600e6, 900e6, 950e6))
    with pytest.raises(model.NoLockError) as error:
        model.acquire(curve, 12, 1.25, 10, 1.5e-9, periods=20)
    # 20 periods cannot hold 20 clean edges after slipping cycles. The bound
    # counts the logic's flag delay, as a lock would.
    flag = (11 + model.LOCK_FLAG) * PERIOD
    assert error.value.bound > flag + 18 * PERIOD
    assert error.value.bound < flag + 21 * PERIOD
    locked = model.acquire(curve, 12, 1.25, 10, 1.5e-9, periods=600)
    assert locked.lock_time > error.value.bound


def test_simulate_refuses_an_offset_beyond_half_a_period():
    with pytest.raises(ValueError):
        model.simulate(10, GAIN, 15, 0.8, offset=0.6 * PERIOD)
    with pytest.raises(ValueError):
        model.locked_vctrl(GAIN, 40)


# Band search

# Bands 8% apart at the preset level, code 0 fastest, as the ring's bank runs
BAND_FREQUENCIES = [1000e6 / 1.08 ** code for code in range(8)]


def test_search_keeps_the_band_nearest_the_target():
    for divide in range(12, 19):
        search = model.band_search(BAND_FREQUENCIES, divide, latency=1e-9)
        target = divide * model.F_REF
        nearest = min(range(8), key=lambda code: abs(BAND_FREQUENCIES[code] - target))
        assert abs(search.code - nearest) <= 1
        assert not search.end_code
        assert [code for code, _ in search.trials][0] == 4
        assert len(search.finals) == 2


def test_search_takes_the_trials_from_the_top_bit():
    # At N = 16 bands 0 to 2 run fast and band 3 is 0.7% slow, so the trials are
    # 4 (slow), 2 (fast) and 3 (slow), and the 64-cycle counts take 2 and then 3.
    search = model.band_search(BAND_FREQUENCIES, 16, latency=0.0)
    assert [code for code, _ in search.trials] == [4, 2, 3]
    assert [code for code, _ in search.finals] == [2, 3]
    assert search.code == 3
    assert search.cycles == 50 + 25 + 3 * 34 + 2 * 66 + 3


def test_search_ends_at_an_end_code_when_no_band_is_slow_enough():
    search = model.band_search(BAND_FREQUENCIES, 11, latency=0.0)
    assert search.code == 7
    assert search.end_code
    assert len(search.finals) == 1
    fast = [1500e6 / 1.08 ** code for code in range(8)]
    assert model.band_search(fast, 12, latency=0.0).end_code
    slow = [500e6 / 1.08 ** code for code in range(8)]
    search = model.band_search(slow, 18, latency=0.0)
    assert search.code == 0 and search.end_code

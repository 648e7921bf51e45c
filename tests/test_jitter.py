import numpy as np
import pytest

from impelo import jitter
from impelo.edges import MeasurementError
from impelo.model import FILTER, ICP, KVCO, DIVIDE, F_REF, margin, sampled_loop_gain
from impelo.spice import BenchError

CARRIER = 800e6
LOOP = jitter.Loop(filter=FILTER, icp=ICP, kvco=KVCO, divide=DIVIDE, f_ref=F_REF, band=3, vctrl=0.85)


# Integration

def test_flat_profile():
    # -100 dBc/Hz over 10 kHz to 25 MHz: 2e-10 (25e6 - 1e4) rad^2, 14.07 ps at 800 MHz.
    frequency = np.logspace(3, 8, 11)
    sigma = jitter.integrated_jitter(frequency, np.full(11, -100.0), CARRIER)
    expected = np.sqrt(2e-10 * (25e6 - 1e4)) / (2 * np.pi * CARRIER)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma * 1e12 == pytest.approx(14.07, abs=0.01)


def test_sloped_profile_on_a_coarse_grid():
    # L = 1e-8 (1e4 / f)^2 integrates to 1e-8 1e8 (1/1e4 - 1/25e6).
    frequency = np.logspace(3, 8, 6)
    level = -80 - 20 * np.log10(frequency / 1e4)
    sigma = jitter.integrated_jitter(frequency, level, CARRIER)
    expected = np.sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 25e6)) / (2 * np.pi * CARRIER)
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_profile_fails():
    frequency = np.logspace(5, 8, 7)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(frequency, np.full(7, -100.0), CARRIER)


def test_shares_add_in_squares():
    frequency = np.logspace(3, 8, 11)
    spectra = {"one": np.full(11, 2e-10), "two": np.full(11, 8e-10)}
    total, shares = jitter.combine(frequency, spectra, CARRIER)
    assert shares["two"] == pytest.approx(2 * shares["one"], rel=1e-9)
    assert total ** 2 == pytest.approx(shares["one"] ** 2 + shares["two"] ** 2, rel=1e-9)


# Loop shaping

def test_shaping_far_below_crossover():
    crossover = margin().crossover
    low = np.array([crossover / 1000])
    gain = jitter.open_loop(low, LOOP)
    assert jitter.low_pass(low, LOOP)[0] == pytest.approx(DIVIDE ** 2, rel=1e-3)
    assert jitter.high_pass(low, LOOP)[0] == pytest.approx(1 / abs(gain[0]) ** 2, rel=1e-3)
    assert jitter.high_pass(low, LOOP)[0] < 1e-6


def test_shaping_far_above_crossover():
    crossover = margin().crossover
    high = np.array([crossover * 8])
    gain = abs(jitter.open_loop(high, LOOP)[0])
    assert gain < 0.1
    assert jitter.high_pass(high, LOOP)[0] == pytest.approx(1, abs=2.5 * gain)
    assert jitter.low_pass(high, LOOP)[0] == pytest.approx(DIVIDE ** 2 * gain ** 2, rel=2.5 * gain)


def test_shaping_takes_the_sampled_loop_gain():
    frequency = np.logspace(4, 7, 7)
    delayed = jitter.Loop(**{**LOOP.__dict__, "latency": 2e-9})
    expected = sampled_loop_gain(frequency, FILTER, ICP, KVCO, DIVIDE, F_REF, latency=2e-9)
    assert np.allclose(jitter.open_loop(frequency, delayed), expected, rtol=1e-12)
    # Near crossover the latency turns the phase by about w times itself.
    turn = np.angle(jitter.open_loop(frequency, delayed) / jitter.open_loop(frequency, LOOP))
    assert np.all(turn < 0)
    assert turn[3] == pytest.approx(-2 * np.pi * frequency[3] * 2e-9, rel=0.2)


def test_pump_noise_follows_the_reset_width():
    frequency = np.array([1e6])
    sources = {"ring_white": np.zeros(1), "ring_flicker": np.zeros(1),
               "rail_frequency": np.zeros(1), "pump_on": np.array([1e-22])}
    short = jitter.Loop(**{**LOOP.__dict__, "reset": 150e-12})
    long = jitter.Loop(**{**LOOP.__dict__, "reset": 300e-12})
    ratio = (jitter.output_spectra(frequency, long, sources, 27)["pump"]
             / jitter.output_spectra(frequency, short, sources, 27)["pump"])
    assert ratio[0] == pytest.approx(2, rel=1e-12)


def test_resistor_noise_reaches_vctrl_between_the_corners():
    f = FILTER
    low = jitter.resistor_to_vctrl(np.array([1.0]), f)[0]
    high = jitter.resistor_to_vctrl(np.array([1e11]), f)[0]
    assert low == pytest.approx((f.c1 / (f.c1 + f.c2)) ** 2, rel=1e-6)
    assert high < 1e-4


# Impulse sensitivity

def synthetic_edges(sensitivity, kicks, nodes, charge, period, width, count, creep=0.0):
    """Rising edges of a ring whose phase steps by the given sensitivity at each kick.

    creep is the period's relative change over the count, as a slow drift.
    """
    edges, shift, kick = [0.0], 0.0, 0
    bend = creep * period / (2 * count)
    for n in range(1, count):
        local = period + bend * (2 * n - 1)
        while kick < len(kicks) and kicks[kick] + width / 2 < n * period + bend * n ** 2 + shift:
            phase = (kicks[kick] + width / 2 - edges[-1]) / local
            shift -= sensitivity(nodes[kick], phase) * charge * local / (2 * np.pi)
            kick += 1
        edges.append(n * period + bend * n ** 2 + shift)
    return np.array(edges)


def known(node, phase):
    return 1e13 * (0.3 * (node - 1) + np.sin(2 * np.pi * (phase + node / 3)))


def test_isf_from_synthetic_kicks():
    period, charge, width = 1.25e-9, 1e-15, 25e-12
    count = 48
    kicks = (20 + jitter.KICK_SPACING * np.arange(count)) * period
    nodes = np.arange(count) % 3
    # The period creeps by 0.3% over the run, as the ring's does while its bias settles.
    edges = synthetic_edges(known, kicks, nodes, charge, period, width, 300, creep=3e-3)
    result = jitter.kick_response(edges, kicks, nodes, charge, width)
    assert result.period == pytest.approx(period * 1.0015, rel=1e-3)
    expected = known(nodes, result.phase)
    assert np.allclose(result.sensitivity, expected, rtol=5e-3, atol=2e10)
    # A kick that delays the edge reads as a negative sensitivity.
    assert np.sign(result.sensitivity[np.argmax(np.abs(expected))]) == np.sign(
        expected[np.argmax(np.abs(expected))])
    # Cycle mean and rms of node 0: -0.3e13 and sqrt(0.09 + 0.5) 1e13.
    chosen = result.node == 0
    mean = jitter.cycle_average(result.phase[chosen], result.sensitivity[chosen])
    rms = jitter.cycle_average(result.phase[chosen], result.sensitivity[chosen] ** 2) ** 0.5
    assert mean == pytest.approx(-0.3e13, rel=0.05)
    assert rms == pytest.approx(np.sqrt(0.09 + 0.5) * 1e13, rel=0.05)


def test_kicks_without_settled_edges_fail():
    period, width = 1.25e-9, 25e-12
    kicks = np.array([20.0, 20.5]) * period
    edges = np.arange(40) * period
    with pytest.raises(MeasurementError):
        jitter.kick_response(edges, kicks, [0, 1], 1e-15, width)



def test_kick_spacing_covers_each_node_cycle():
    # A node's kicks step by the golden fraction, and a 1% slower ring still leaves no wide gap.
    count = jitter.KICKS_PER_NODE * 3
    for stretch in (1.0, 0.99, 1.01):
        start = jitter.START_CYCLES + jitter.KICK_SPACING * np.arange(count)
        phase = start * stretch
        for node in range(3):
            assert jitter.largest_gap(phase[node::3]) < jitter.MAX_GAP


def test_largest_gap_finds_an_empty_half_cycle():
    assert jitter.largest_gap(np.array([0.3, 0.4, 0.5, 0.6, 0.7, 0.8])) == pytest.approx(0.5)
    assert jitter.largest_gap(np.array([0.95, 0.05, 0.5])) == pytest.approx(0.45)

def test_ring_spectra_weights():
    # A steady node noise with an ISF of mean m and rms r gives r^2 S_w / w^2 and m^2 S_f / w^2.
    period, charge, width = 1.25e-9, 1e-15, 25e-12
    count = 48
    kicks = (20 + jitter.KICK_SPACING * np.arange(count)) * period
    nodes = np.arange(count) % 3
    edges = synthetic_edges(lambda node, phase: 1e13 * (0.5 + np.sin(2 * np.pi * phase)) * (node == 0),
                            kicks, nodes, charge, period, width, 300)
    result = jitter.kick_response(edges, kicks, nodes, charge, width)
    offsets = np.array([1e5, 1e6])
    points = jitter.POINTS
    white = [[1e-24] * points for _ in range(3)]
    flicker = [[np.array([1e-22, 1e-23])] * points for _ in range(3)]
    spectrum_white, spectrum_flicker = jitter.ring_spectra(offsets, result, white, flicker)
    omega = 2 * np.pi * offsets
    # Straight lines between 16 kicks read the sine's power about 6% low.
    assert spectrum_white == pytest.approx(1e26 * 0.75 * 1e-24 / omega ** 2, rel=0.1)
    assert spectrum_flicker == pytest.approx(1e26 * 0.25 * np.array([1e-22, 1e-23]) / omega ** 2,
                                             rel=0.05)



def test_rail_gain_is_the_cycle_mean_of_isf_times_conductance():
    # Node 0 has h = 1e13 (0.5 + sin 2 pi phase) and takes 1 mS from the rail all cycle, so the
    # rail moves the frequency by 0.5e13 1e-3 / 2 pi Hz/V; the other nodes take nothing.
    period, charge, width = 1.25e-9, 1e-15, 25e-12
    count = 48
    kicks = (20 + jitter.KICK_SPACING * np.arange(count)) * period
    nodes = np.arange(count) % 3
    edges = synthetic_edges(lambda node, phase: 1e13 * (0.5 + np.sin(2 * np.pi * phase)) * (node == 0),
                            kicks, nodes, charge, period, width, 300)
    result = jitter.kick_response(edges, kicks, nodes, charge, width)
    conductance = np.zeros((3, jitter.POINTS))
    conductance[0] = 1e-3
    gain = jitter.rail_gain(result, conductance)
    assert gain == pytest.approx(0.5e13 * 1e-3 / (2 * np.pi), rel=0.02)


def test_rail_noise_reaches_the_output_as_frequency_noise():
    # Far above crossover the loop leaves the ring alone: S_phi = S_f / f^2.
    high = np.array([margin().crossover * 8])
    sources = {"ring_white": np.zeros(1), "ring_flicker": np.zeros(1),
               "rail_frequency": np.array([1e4]), "pump_on": np.zeros(1)}
    spectra = jitter.output_spectra(high, LOOP, sources, 27)
    assert spectra["ring_bias"][0] == pytest.approx(1e4 / high[0] ** 2, rel=0.25)


# Noise files

def write_noise(path, frequency, density):
    np.savetxt(path, np.column_stack((frequency, density)))


def test_noise_table_reads_density_squared(tmp_path):
    frequency = np.logspace(3, 9, 31)
    write_noise(tmp_path / "noise.dat", frequency, np.full(31, 2e-12))
    read_frequency, density = jitter.noise_table(tmp_path / "noise.dat")
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(density, 4e-24)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(BenchError):
        jitter.noise_table(tmp_path / "absent.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(BenchError):
        jitter.noise_table(tmp_path / "empty.dat")


def test_garbled_noise_output_fails(tmp_path):
    (tmp_path / "text.dat").write_text("1e3 2e-12\n1e4 nan\n" + "1e5 oops\n" * 10)
    with pytest.raises(BenchError):
        jitter.noise_table(tmp_path / "text.dat")
    frequency = np.logspace(3, 9, 31)
    write_noise(tmp_path / "short.dat", frequency[:3], np.full(3, 1e-12))
    with pytest.raises(BenchError):
        jitter.noise_table(tmp_path / "short.dat")
    write_noise(tmp_path / "backward.dat", frequency[::-1], np.full(31, 1e-12))
    with pytest.raises(BenchError):
        jitter.noise_table(tmp_path / "backward.dat")


def test_split_noise_white_and_flicker():
    frequency = np.logspace(3, 10, 36)
    density = 1e-24 * (1 + 1e6 / frequency)
    white, flicker = jitter.split_noise(frequency, density, 8e8, np.array([1e4, 1e6]))
    assert white == pytest.approx(1e-24 * (1 + 1e6 / 8e8), rel=1e-3)
    floor = 1e-24 * (1 + 1e6 / 2e8)
    assert flicker == pytest.approx(1e-24 * (1 + 1e6 / np.array([1e4, 1e6])) - floor, rel=1e-3)


import copy
import dataclasses
import json
from pathlib import Path

import pytest

from impelo.model import F_REF
from impelo.plant import Controls, Plant, PlantError, load_parameters, parse_parameters

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / F_REF

# Band 3 runs 600 to 900 MHz over 0.45 to 1.3 V, so 750 MHz at the 0.875 V preset, and
# each band is 15% slower than the one before.
TABLE = {
    "run": "synthetic",
    "volts": [0.45, 1.3],
    "bands_mhz": [[600 * 1.15 ** (3 - code), 900 * 1.15 ** (3 - code)] for code in range(8)],
    "icp_unit_ua": 25,
    "filter": {"r_ohm": 15700, "c1_pf": 25.85, "c2_pf": 1.035},
    "preset_v": 0.875,
    "reset_ps": 300,
    "window_ps": 100,
}


def controls(**changes):
    values = dict(band=3, s=3, icp=1, stby=False, pfd_en=False, preset=True, div_rst=False)
    values.update(changes)
    return Controls(**values)


def run(plant, periods, **changes):
    return [plant.step(controls(**changes)) for _ in range(periods)]


# Divider

def test_preset_band_divides_to_the_expected_rate():
    plant = Plant(parse_parameters(TABLE))
    plant.step(controls(div_rst=True))
    edges = []
    for index, period in enumerate(run(plant, 64, s=0)):
        edges += [index * PERIOD + edge for edge in period.divided_edges]
    # 750 MHz over 12 is 62.5 MHz, a 16 ns divided period from the release
    assert len(edges) == 80
    assert edges[0] == pytest.approx(16e-9, abs=1e-13)
    assert edges[-1] - edges[0] == pytest.approx(79 * 16e-9, abs=1e-12)


def test_ratio_follows_s():
    plant = Plant(parse_parameters(TABLE))
    plant.step(controls(div_rst=True))
    counts = [sum(len(p.divided_edges) for p in run(plant, 64, s=s)) for s in (0,)]
    plant = Plant(parse_parameters(TABLE))
    plant.step(controls(div_rst=True))
    counts.append(sum(len(p.divided_edges) for p in run(plant, 64, s=6)))
    assert counts == [80, 53]  # 62.5 MHz at N = 12, 41.7 MHz at N = 18


def test_divider_in_reset_and_standby_give_no_edge():
    plant = Plant(parse_parameters(TABLE))
    assert all(not p.divided_edges for p in run(plant, 10, div_rst=True))
    assert all(not p.divided_edges for p in run(plant, 10, stby=True, div_rst=True))


# Pump and filter

@pytest.mark.parametrize("band, direction", [(3, 1), (2, -1)])
def test_pump_pulls_toward_the_target(band, direction):
    # At N = 16 band 3 is slow at preset (750 MHz) and band 2 fast (862.5 MHz)
    plant = Plant(parse_parameters(TABLE))
    plant.step(controls(band=band, s=4, preset=True, div_rst=True))
    plant.step(controls(band=band, s=4, preset=False, div_rst=False, pfd_en=True))
    start = plant.vctrl
    run(plant, 5, band=band, s=4, preset=False, pfd_en=True)
    assert (plant.vctrl - start) * direction > 0.05


def test_standby_holds_the_filter():
    plant = Plant(parse_parameters(TABLE))
    plant.step(controls(preset=True, div_rst=True))
    run(plant, 3, preset=False, pfd_en=True)
    held = plant.vctrl
    periods = run(plant, 100, preset=False, stby=True, div_rst=True)
    assert plant.vctrl == pytest.approx(held, abs=1e-12)
    assert not any(p.lock_ok for p in periods)


def steady_error(latency):
    """Band 3 made flat at 750 MHz, so the divider's latency stays as the phase error."""
    parameters = parse_parameters(TABLE)
    bands = list(parameters.bands_hz)
    bands[3] = (750e6, 750e6)
    plant = Plant(dataclasses.replace(parameters, bands_hz=tuple(bands)), latency=latency)
    plant.step(controls(preset=True, div_rst=True))
    return run(plant, 6, preset=False, pfd_en=True)[2:]


@pytest.mark.parametrize("latency, clean", [(150e-12, False), (60e-12, True)])
def test_lock_ok_follows_the_one_sided_time(latency, clean):
    for period in steady_error(latency):
        assert period.one_sided == pytest.approx(latency, abs=1e-12)
        assert period.lock_ok is clean


def test_pfd_in_reset_gives_no_lock_ok():
    plant = Plant(parse_parameters(TABLE))
    assert not any(p.lock_ok for p in run(plant, 10, preset=False, pfd_en=False))


def test_release_period_gives_no_lock_ok():
    """The release period has no comparison, so lock_ok waits for the next edge's."""
    parameters = parse_parameters(TABLE)
    bands = list(parameters.bands_hz)
    bands[3] = (750e6, 750e6)
    plant = Plant(dataclasses.replace(parameters, bands_hz=tuple(bands)), latency=60e-12)
    plant.step(controls(preset=True, div_rst=True))
    released, first = run(plant, 2, preset=False, pfd_en=True)
    assert released.one_sided == 0.0 and not released.lock_ok
    assert first.lock_ok


# Parameter files

def test_case_files_load():
    for name in ("plant_tt_cold.json", "plant_tt_hot.json", "plant_ff_cold.json"):
        parameters = load_parameters(CASES / name)
        assert "ring" in parameters.run or "model" in parameters.run
        assert parameters.bands_hz[0][-1] > 900e6 and parameters.bands_hz[7][0] < 600e6


def test_band_runs_through_every_level():
    table = copy.deepcopy(TABLE)
    table["volts"] = [0.45, 0.875, 1.3]
    table["bands_mhz"] = [[b[0], b[0] + 0.8 * (b[1] - b[0]), b[1]] for b in TABLE["bands_mhz"]]
    plant = Plant(parse_parameters(table))
    assert plant.frequency(3, 0.875) == pytest.approx(840e6)
    assert plant.frequency(3, 0.6625) == pytest.approx(720e6)


def garbled(change):
    table = copy.deepcopy(TABLE)
    change(table)
    return table


@pytest.mark.parametrize("table", [
    garbled(lambda t: t.pop("run")),
    garbled(lambda t: t.pop("filter")),
    garbled(lambda t: t["filter"].pop("c1_pf")),
    garbled(lambda t: t["bands_mhz"].pop()),
    garbled(lambda t: t["bands_mhz"][5].reverse()),
    garbled(lambda t: t["bands_mhz"].reverse()),
    garbled(lambda t: t.update(icp_unit_ua="25")),
    garbled(lambda t: t.update(icp_unit_ua=True)),
    garbled(lambda t: t.update(preset_v=1.5)),
    garbled(lambda t: t.update(window_ps=float("nan"))),
    garbled(lambda t: t.update(volts=[1.3, 0.45])),
    garbled(lambda t: t.update(volts=[0.45, 0.9, 1.3])),
    garbled(lambda t: t.update(volts=[0.45, 1.3, 1.9], bands_mhz=[b + [b[1] + 1] for b in t["bands_mhz"]])),
    garbled(lambda t: t.update(volts=[0.45, 0.9, 1.3],
                               bands_mhz=[[b[0], b[1] + 1, b[1]] for b in t["bands_mhz"]])),
    garbled(lambda t: t.update(icp_ua=25)),
    [],
])
def test_garbled_parameters_fail(table):
    with pytest.raises(PlantError):
        parse_parameters(table)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(PlantError):
        load_parameters(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(TABLE)[:-20])
    with pytest.raises(PlantError):
        load_parameters(broken)


def test_control_out_of_range_fails():
    plant = Plant(parse_parameters(TABLE))
    with pytest.raises(PlantError):
        plant.step(controls(s=7))
    with pytest.raises(PlantError):
        plant.step(controls(band=8))

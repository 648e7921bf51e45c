"""The loop model's cycle counts against an Icarus run of the RTL's sequences."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from impelo import edges, model

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["pll_regs", "pll_seq", "band_search", "lock_detect", "pll_ctrl"]
PERIOD = 1 / model.F_REF


@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    """Figures and lines of tb/sequence_test.sv. Without Icarus the test fails, as a check that cannot run."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog and vvp) is not on PATH"
    folder = tmp_path_factory.mktemp("sequence")
    image = folder / "sequence_test.vvp"
    sources = [str(ROOT / "tb" / "sequence_test.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in MODULES]
    built = subprocess.run([iverilog, "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    text = ran.stdout
    assert "sequence_done = 1" in text, text
    assert "error = " not in text, text
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    rows = [dict((key, float(value)) for key, value in re.findall(r"(\w+)=(\S+)", line))
            for line in text.splitlines()]
    wakes = [row for line, row in zip(text.splitlines(), rows) if line.startswith("wake ")]
    searches = [row for line, row in zip(text.splitlines(), rows) if line.startswith("search ")]
    last_edges = [row for line, row in zip(text.splitlines(), rows) if line.startswith("last_edge ")]
    retries = [row for line, row in zip(text.splitlines(), rows) if line.startswith("retry ")]
    bands = [float(value) for _, value in sorted(re.findall(r"^band_mhz (\d) = (\S+)$", text, re.M))]
    assert wakes and searches and last_edges and retries and len(bands) == model.BANDS, text
    return {"figures": figures, "wakes": wakes, "searches": searches, "bands": bands,
            "last_edges": last_edges, "retries": retries}


def test_cold_start_with_the_override(sequence):
    figures = sequence["figures"]
    assert figures["override_reset_to_preset"] == model.RESET_SYNC + model.BIAS_WAIT
    assert figures["override_preset"] == model.PRESET
    assert figures["override_preset_to_release"] == model.OVERRIDE_RELEASE
    assert figures["override_reset_to_release"] == model.OVERRIDE_START


def test_band_search_at_every_ratio(sequence):
    latency = sequence["figures"]["latency_ns"] * 1e-9
    for row in sequence["searches"]:
        divide = int(row["divide"])
        search = model.band_search([mhz * 1e6 * row["scale"] for mhz in sequence["bands"]], divide, latency)
        assert search.code == row["band"], row
        # cal_fail comes only from the acquire timer, never from the search
        assert row["cal_fail"] == 0, row
        assert row["reset_to_preset"] == model.RESET_SYNC + model.BIAS_WAIT, row
        assert row["reset_to_release"] == search.start_cycles, row


def test_wake_from_the_standby_write(sequence):
    for row in sequence["wakes"]:
        assert row["sleep_exit"] == model.SLEEP_EXIT, row
        assert row["clamp"] == model.CLAMP_WAIT, row
        assert row["sleep_exit"] + row["clamp"] == model.WAKE_START, row


def lock_run(wakes):
    """The clean run the RTL needs and its flag's delay, from wakes whose run of m clean comparisons breaks at m + 1.

    A run of at least the needed length flags lock at the earliest edge. A
    shorter one is lost, and the count starts again after the break.
    """
    broken = sorted((row for row in wakes if row["clean_from"] == 1), key=lambda row: row["break_at"])
    earliest = min(row["release_to_locked"] for row in broken)
    needed = next(int(row["break_at"]) - 1 for row in broken if row["release_to_locked"] == earliest)
    return needed, int(earliest) - needed


def test_lock_flag_follows_the_clean_run(sequence):
    wakes = sequence["wakes"]
    needed, flag = lock_run(wakes)
    assert needed == edges.LOCK_COUNT
    assert flag == model.LOCK_FLAG
    for row in wakes:
        if row["clean_from"] == 1 and row["break_at"] <= needed:
            assert row["release_to_locked"] == row["break_at"] + needed + flag, row
    # A run that starts later is counted the same way.
    late = [row for row in wakes if row["clean_from"] > 1]
    assert late
    for row in late:
        assert row["release_to_locked"] == row["clean_from"] - 1 + needed + flag, row


def settled_gain(divide):
    """An oscillator at N f_ref whatever vctrl, so the loop's first error is zero and every edge is clean."""
    return model.LinearGain(f0=divide * model.F_REF, kvco=0.0)


# With the ring at N f_ref, a latency of minus the clock-to-output puts the first
# divided edge on the first reference edge after the release.
FIRST_EDGE_ON_TIME = -model.CLOCK_TO_OUTPUT


@pytest.mark.parametrize("case", ["cold_override", "wake"])
def test_model_lock_time_counts_every_edge(sequence, case):
    # The loop model with clean edges from its first comparison must flag lock on
    # the edge where the RTL raises locked with lock_ok clean from the first comparison.
    divide = 16
    if case == "wake":
        start = model.WAKE_START
        clean = [row for row in sequence["wakes"] if row["clean_from"] == 1 and row["break_at"] > edges.LOCK_COUNT]
        assert clean
        expected = {row["write_to_locked"] for row in clean}
    else:
        start = model.OVERRIDE_START
        figures = sequence["figures"]
        expected = {figures["override_reset_to_release"] + figures["override_release_to_locked"]}
    assert len(expected) == 1
    found = model.acquire(settled_gain(divide), divide, 0.9, start, FIRST_EDGE_ON_TIME, periods=40)
    assert abs(found.initial_error) < 1e-15
    assert found.lock_time / PERIOD == pytest.approx(expected.pop(), abs=1e-6)


def test_lock_on_the_timer_last_edge(sequence):
    # The RTL keeps a lock exactly when the model counts it in time, and the
    # model's lock flag falls on the edge the RTL raises locked.
    rows = sequence["last_edges"]
    assert {int(row["wanted"]) for row in rows} == {model.ACQUIRE_TIMER - 1, model.ACQUIRE_TIMER,
                                                    model.ACQUIRE_TIMER + 1}
    for row in rows:
        flagged = row["clean_from"] - 1 + edges.LOCK_COUNT + model.LOCK_FLAG
        assert flagged == row["wanted"], row
        if model.acquire_in_time(flagged):
            assert row["kept"] == 1 and row["release_to_end"] == flagged and row["cal_fail"] == 0, row
        else:
            assert row["kept"] == 0 and row["release_to_end"] == model.ACQUIRE_TIMER, row


def test_retry_code_and_timing(sequence):
    latency = sequence["figures"]["latency_ns"] * 1e-9
    steps = set()
    for row in sequence["retries"]:
        divide = int(row["divide"])
        search = model.band_search([mhz * 1e6 * row["scale"] for mhz in sequence["bands"]], divide, latency)
        count = model.acquire_count(divide * model.F_REF * (1 + row["error"]), divide, latency)
        retry = model.retry_code(search.code, count)
        assert row["first"] == search.code, row
        assert row["retry"] == retry, (row, count)
        assert row["back"] == search.code, row
        assert row["first_to_retry"] == model.ACQUIRE_TIMER + model.RETRY_START, row
        assert row["retry_to_fail"] == model.ACQUIRE_TIMER, row
        assert row["retry_to_back"] == model.ACQUIRE_TIMER + model.RETRY_START, row
        steps.add(retry - search.code)
    # The runs step each way and keep the code, at an end code as well
    assert steps == {-1, 0, 1}
    assert any(row["first"] == row["retry"] == 7 and row["error"] > 0 for row in sequence["retries"])
    assert any(row["first"] == row["retry"] == 0 and row["error"] < 0 for row in sequence["retries"])


def test_retry_code_steps_against_the_count():
    assert model.retry_code(3, model.COUNT_HIGH + 1) == 4
    assert model.retry_code(3, model.COUNT_LOW - 1) == 2
    assert model.retry_code(3, model.COUNT_LOW) == model.retry_code(3, model.COUNT_HIGH) == 3
    assert model.retry_code(7, 400) == 7
    assert model.retry_code(0, 100) == 0

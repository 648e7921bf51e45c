"""Logic bench: synthesis, the Icarus reset test and the cocotb cases around the loop plant."""

import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
MODULES = ["pll_regs", "pll_seq", "band_search", "lock_detect", "pll_ctrl"]
TOP = "pll_ctrl"

CASES = [f"cold_lock_{corner}_n{ratio}" for corner in ("tt_cold", "tt_hot", "ff_cold")
         for ratio in range(12, 19)] + [
    "target_below_fast_band", "relock_after_standby", "divide_written_in_standby", "standby_during_search",
    "small_frequency_error", "count_loss_with_lock_ok_stuck", "steady_phase_error", "unreachable_too_slow", "unreachable_too_fast",
    "end_band_fast_at_preset", "band_override", "lock_ok_high_in_reset",
    "wake_after_warming", "standby_on_loss_edge", "standby_at_ten_bad_periods", "lasting_error_fast",
    "lasting_error_slow", "standby_in_bias_wait", "lock_ok_twenty_after_release"] + [
    f"only_band{band}_timer_miss_by_{miss}" for band in (7, 0) for miss in ("curve", "lock_ok")] + [
    "lock_on_timer_last_edge", "lock_one_edge_before_timer_end", "lock_one_edge_after_timer_end",
    "retry_lock_on_timer_last_edge", "retry_lock_one_edge_before_timer_end", "lasting_error_band_moved_alone"]
# Cases that miss and stand in signoff/pending under the key given. They run and print, and a listed
# case that passes counts as a failure, so that the list stays true.
LISTED_MISSES = {"lasting_error_band_moved_alone": "logic_band_moved_alone"}


class BenchError(RuntimeError):
    """A step of the bench that could not run."""


def sources():
    files = [RTL / f"{name}.sv" for name in MODULES]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def call(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def synthesise(top, files, log, workdir):
    """True when slang reads the files and Yosys synthesises top with no latch or loop."""
    yosys = tool("yosys")
    # After synth a latch is a $_DLATCH_*_ cell, and a selection pattern is case sensitive,
    # so we match both spellings. read_slang turns an incomplete always_comb into a
    # combinational loop rather than a latch, which only check -assert catches.
    script = (f"read_slang {' '.join(str(path) for path in files)} --top {top}; "
              f"synth -top {top}; check -assert; select -assert-none t:*latch* t:*LATCH*; stat")
    return call([yosys, "-p", script], log, workdir) == 0


def synthesis(workdir):
    """Each module alone and the top."""
    failed = []
    for module in MODULES:
        files = sources() if module == TOP else [RTL / f"{module}.sv"]
        log = workdir / f"synth_{module}.log"
        if not synthesise(module, files, log, workdir):
            failed.append(module)
            print(f"synthesis of {module} failed, holds a latch or a loop, see {log}")
    return failed


def reset_test(workdir):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = workdir / "reset_test.vvp"
    log = workdir / "reset_build.log"
    if call([iverilog, "-g2012", "-o", str(image), str(TB / "reset_test.sv"),
             *map(str, sources())], log, workdir) != 0:
        raise BenchError(f"the reset test does not compile, see {log}")
    log = workdir / "reset_test.log"
    if call([vvp, "-n", str(image)], log, workdir) != 0:
        raise BenchError(f"the reset test did not finish, see {log}")
    text = log.read_text()
    found = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    checks = re.search(r"^reset_checks = (\d+)$", text, re.MULTILINE)
    if found is None or checks is None or int(checks.group(1)) == 0:
        raise BenchError(f"the reset test printed no count, see {log}")
    return int(found.group(1))


def cocotb_cases(workdir):
    """Pass or miss of each case; an error other than a failed check stops the bench."""
    tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    build = workdir / "cocotb"
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    os.environ["PYTHONPATH"] = os.pathsep.join([str(ROOT), str(TB)])
    runner = get_runner("icarus")
    log = workdir / "cocotb.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build,
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=workdir / "cocotb_build.log")
        runner.test(test_module="test_loop", hdl_toplevel=TOP, build_dir=build, test_dir=TB,
                    results_xml=str(results), log_file=log)
    except Exception as error:  # the runner raises its own kinds for a failed build or run
        raise BenchError(f"cocotb could not run: {error}; see {log}") from error
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results, see {log}")

    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        name = case.get("name")
        failure = case.find("failure")
        if case.find("skipped") is not None or case.find("error") is not None:
            raise BenchError(f"case {name} did not run, see {log}")
        if failure is not None and "AssertionError" not in (failure.get("message", "") +
                                                            (failure.text or "")):
            raise BenchError(f"case {name} crashed: {failure.get('message')}, see {log}")
        outcome[name] = failure is None
    missing = [name for name in CASES if name not in outcome]
    if missing:
        raise BenchError(f"cases {missing} did not run, see {log}")
    unlisted = [name for name in outcome if name not in CASES]
    if unlisted:
        raise BenchError(f"cases {unlisted} ran but are not listed in {Path(__file__).name}")
    return outcome, log


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    failed_modules = synthesis(workdir)
    unknowns = reset_test(workdir)
    outcome, log = cocotb_cases(workdir)

    for name in CASES:
        mark = f" (listed miss, signoff/pending {LISTED_MISSES[name]})" if name in LISTED_MISSES else ""
        print(f"case {name} {'passed' if outcome[name] else 'missed'}{mark}")
    for line in log.read_text().splitlines():
        if "INFO" in line and "cocotb.pll_ctrl" in line:
            print(line.split("cocotb.pll_ctrl", 1)[1].strip())
    misses = [name for name in CASES if not outcome[name] and name not in LISTED_MISSES] + \
        [f"synthesis of {module}" for module in failed_modules]
    passed_listed = [name for name in LISTED_MISSES if outcome[name]]
    if misses:
        print("missed: " + ", ".join(misses))
    if passed_listed:
        print("listed misses that passed: " + ", ".join(passed_listed))
    listed = [name for name in LISTED_MISSES if not outcome[name]]
    if listed:
        print("listed misses: " + ", ".join(listed))
    misses += passed_listed

    print(f"failures = {len(misses)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.0f}", flush=True)

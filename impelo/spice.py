"""Deck writing and ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"


class BenchError(RuntimeError):
    """A bench that cannot produce a trustworthy figure."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    seed: str

    @classmethod
    def from_env(cls):
        needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [key for key in needed if not os.environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: missing " + ", ".join(missing))
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        corner.workdir.mkdir(parents=True, exist_ok=True)
        return corner


def deck(corner, title, body, above=()):
    """A deck with the corner's models, the listed cells and the levels above them."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {CIRCUITS / name}" for name in above]
    lines += [body.strip(), ".end", ""]
    return "\n".join(lines)


# Lines that void a run even when ngspice exits with 0.
FATAL = re.compile(r"^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small"
                   r"|.*failed to converge|.*could not find a valid modelname)", re.I | re.M)


def check(returncode, path, log, text):
    """Refuse a run that exited badly or whose log holds a fatal line."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} on {path}, see {log}")
    bad = FATAL.search(text)
    if bad:
        raise BenchError(f"ngspice reported '{bad.group(0).strip()}' in {log}")


def run(corner, name, text):
    """Run one deck in the corner's folder and return its log."""
    path = corner.workdir / f"{name}.sp"
    log = corner.workdir / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    check(result.returncode, path, log, result.stdout)
    return result.stdout


def run_together(corner, decks):
    """Run several decks at once, each in a folder of its own, and return their folders."""
    started = []
    for name, text in decks:
        folder = corner.workdir / name
        folder.mkdir(exist_ok=True)
        path = folder / f"{name}.sp"
        path.write_text(text)
        log = open(folder / f"{name}.log", "w")
        started.append((folder, path, log, subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder,
                                                            stdout=log, stderr=subprocess.STDOUT)))
    for folder, path, log, process in started:
        process.wait()
        log.close()
    for folder, path, log, process in started:
        check(process.returncode, path, log.name, Path(log.name).read_text())
    return [folder for folder, *_ in started]


def measures(log, names):
    """Values of .meas results by name; a failed or missing one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not found:
            raise BenchError(f"measure {name} missing or failed")
        values[name] = float(found[-1])
    return values


def table(path, columns):
    """A wrdata file as an array with the given number of columns."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} does not parse: {error}") from error
    if data.shape[1] != columns:
        raise BenchError(f"{path} has {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data


def figure(name, value, digits=3):
    """Print one figure for signoff; a value that is not finite is an error."""
    value = float(value)
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}f}", flush=True)


def bench(main, name, own=False):
    """Run a bench, print its CPU time, and exit non-zero when a simulation failed.

    The CPU time is the simulations', and with own the script's too.
    """
    try:
        main()
    except BenchError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    if own:
        usage = resource.getrusage(resource.RUSAGE_SELF)
        total += usage.ru_utime + usage.ru_stime
    figure("cpu_s", total, 0)


def kit_header(process, res, cap, vdd, temp):
    """A corner header from the kit's model files, for development benches run outside signoff."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise BenchError(f"{kit} does not exist")
    # The kit names the nominal resistor and capacitor files "typical".
    rescap = f"res_{res}__cap_{cap}".replace("nom", "typical")
    lines = [f"* {process}, res {res}, cap {cap}, {vdd} V, {temp} C",
             ".param mc_mm_switch=0", ".param mc_pr_switch=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
               "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
               "models_capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"

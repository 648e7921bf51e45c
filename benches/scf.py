"""Filter row: cp_scf and its clocks alone on a forced vctrl, released from vref 20 mV off it."""

import re

import numpy as np

from impelo import spice
from impelo.edges import MeasurementError
from impelo.tracking import FIT_PERIODS, removal_per_period, slowest

POINTS = np.round(np.append(np.arange(0.45, 1.2501, 0.1), 1.3), 3)
STARTS = (20e-3, -20e-3)
PERIOD = 20e-9
# Each sample is read this long before a rising reference edge, late in phase 1 with vref held.
FIRST_EDGE = 2e-9
SAMPLE_LEAD = 1e-9
RELTOL = 1e-4
MAX_STEP = 0.1e-9
CAPACITANCE_FREQUENCY = 1e6
MEASURE_FILE = "scf_measures.txt"


def capacitors(text):
    """The sampling and holding capacitors' instance lines in cp_scf, as tokens without comments.

    The holding capacitor is the MIM on the vref port and the sampling capacitor the other one.
    """
    found = re.search(r"^\.subckt\s+cp_scf\b([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise spice.BenchError("cp_scf is missing in the netlist")
    ports = found.group(1).split()
    if len(ports) != 9:
        raise spice.BenchError(f"cp_scf has {len(ports)} ports, expected 9")
    vref = ports[8].lower()
    mims = []
    for line in found.group(2).splitlines():
        tokens = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].split()
        if tokens and tokens[0][0] in "xX" and "cap_mim" in line.lower():
            mims.append(tokens)
    holding = [tokens for tokens in mims if vref in (tokens[1].lower(), tokens[2].lower())]
    sampling = [tokens for tokens in mims if tokens not in holding]
    if len(holding) != 1 or len(sampling) != 1:
        raise spice.BenchError(f"cp_scf holds {len(holding)} MIM capacitors on {vref} and {len(sampling)} "
                               f"elsewhere, expected one of each")
    return {"sampling": sampling[0], "holding": holding[0]}


def capacitor_deck(found):
    """Each capacitor alone on an AC source, for its capacitance at the corner."""
    lines = []
    for name, tokens in found.items():
        lines += [f"V{name} {name}_top 0 dc 0.9 ac 1",
                  " ".join([f"X{name}", f"{name}_top", "0", *tokens[3:]])]
    lines += [".control", "set num_threads=1",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:.4e} {CAPACITANCE_FREQUENCY:.4e}"]
    lines += [f"let c_{name} = -imag(i(V{name}))/(2*pi*{CAPACITANCE_FREQUENCY:.4e})" for name in found]
    lines += ["print " + " ".join(f"c_{name}" for name in found), ".endc"]
    return "\n".join(lines)


def tags():
    """(tag, point, start) of every copy of the filter in the deck."""
    return [(f"p{k}{'u' if start > 0 else 'd'}", value, start)
            for k, value in enumerate(POINTS) for start in STARTS]


def sample_times(periods):
    return [FIRST_EDGE - SAMPLE_LEAD + k * PERIOD for k in range(periods + 1)]


def filter_deck(drivers, periods=FIT_PERIODS):
    """One copy of cp_scf a start, each on its own reference driver and forced vctrl, in one transient.

    vmid reaches vref only through the off preset switch, so a source at mid-rail stands in for the bias.
    """
    lines = [drivers, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", "Vmid vmid 0 dc {vdd/2}",
             f"Vrefsrc ref_src 0 PULSE(0 {{vdd}} {FIRST_EDGE * 1e9:.3f}n 80p 80p 9.92n 20n)",
             "Vstby stby_src 0 dc 0", "Xdstby stby_src stby vdd vss drive",
             "Vpre preset_src 0 dc 0", "Xdpre preset_src preset vdd vss drive"]
    initial = []
    for tag, value, start in tags():
        lines += [f"Vforce{tag} vctrl{tag} 0 dc {value}",
                  f"Xdref{tag} ref_src ref{tag} vdd vss drive",
                  f"Xscf{tag} vdd vss ref{tag} stby preset vmid vctrl{tag} vctrl{tag} vref{tag} cp_scf"]
        initial.append(f"v(vref{tag})={value + start:.4f}")
    lines += [".ic " + " ".join(initial), f".options method=trap reltol={RELTOL}",
              ".control", "set num_threads=1", "option klu",
              f"tran {MAX_STEP:.3e} {sample_times(periods)[-1] + 0.1e-9:.4e} 0 {MAX_STEP:.3e}"]
    names = []
    for tag, _, _ in tags():
        lines.append(f"let error{tag} = v(vref{tag})-v(vctrl{tag})")
        for k, when in enumerate(sample_times(periods)):
            name = f"e{tag}k{k}"
            lines.append(f"meas tran {name} find error{tag} at={when:.4e}")
            names.append(name)
    # Measures go to a file, since ngspice's notes on stderr can land inside a stdout line.
    for first in range(0, len(names), 40):
        lines.append("print " + " ".join(names[first:first + 40]) + f" >> {MEASURE_FILE}")
    lines.append(".endc")
    return "\n".join(lines), names


def errors_of(values, periods=FIT_PERIODS):
    """Each start's vref less vctrl at the start and after each period, by tag.

    A start that did not begin 20 mV off vctrl is refused.
    """
    out = {}
    for tag, value, start in tags():
        errors = np.array([values[f"e{tag}k{k}"] for k in range(periods + 1)])
        if abs(errors[0] - start) > 1e-3:
            raise spice.BenchError(f"the start at {value} V began {errors[0] * 1e3:+.2f} mV off vctrl, "
                                   f"not {start * 1e3:+.0f} mV")
        out[tag] = errors
    return out


def rates(errors, periods=FIT_PERIODS):
    """Each start's fraction of its error removed per period, by tag."""
    where = {tag: (value, start) for tag, value, start in tags()}
    out = {}
    for tag, series in errors.items():
        try:
            out[tag] = removal_per_period(series, periods)
        except MeasurementError as error:
            value, start = where[tag]
            raise spice.BenchError(f"the start {start * 1e3:+.0f} mV at {value} V: {error}") from error
    return out


def tracking(corner, drivers, periods=FIT_PERIODS):
    """Run the filter row at the corner and print its figures."""
    found = capacitors(corner.netlist.read_text())
    log = spice.run(corner, "scf_capacitors", spice.deck(corner, "filter capacitors", capacitor_deck(found)))
    sizes = spice.measures(log, [f"c_{name}" for name in found])
    sampling, holding = sizes["c_sampling"], sizes["c_holding"]
    if not (sampling > 0 and holding > 0):
        raise spice.BenchError(f"the filter capacitors read {sampling:.3g} and {holding:.3g} F")
    ratio = sampling / (sampling + holding)

    measure_path = corner.workdir / MEASURE_FILE
    measure_path.unlink(missing_ok=True)
    deck, names = filter_deck(drivers, periods)
    spice.run(corner, "scf_starts", spice.deck(corner, "filter released from 20 mV off vctrl", deck))
    if not measure_path.is_file():
        raise spice.BenchError(f"{measure_path} is missing")
    errors = errors_of(spice.measures(measure_path.read_text(), names), periods)
    found_rates = rates(errors, periods)
    tag, rate = slowest(found_rates)
    where = {name: (value, start) for name, value, start in tags()}[tag]
    spice.figure("scf_sampling_ff", sampling * 1e15, 1)
    spice.figure("scf_holding_ff", holding * 1e15, 1)
    spice.figure("scf_ratio", ratio, 4)
    spice.figure("scf_rate", rate, 4)
    spice.figure("scf_rate_at_v", where[0], 2)
    spice.figure("scf_rate_start_mv", where[1] * 1e3, 0)
    spice.figure("scf_tracking", rate / ratio, 3)
    return errors, found_rates, ratio

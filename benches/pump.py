"""Pump bench: up/down mismatch at every current code over the control range, with the phase clocks running."""

import os
import re
import sys

import numpy as np

from benches import scf
from impelo import spice
from impelo.mismatch import MismatchError, worst_mismatch

STEPS = np.round(np.arange(0.45, 1.3001, 0.05), 3)
CODES = (0, 1, 2, 3)
SIGNOFF_CODE = 1
PERIOD = 20e-9      # reference period, every window holds whole periods
RELTOL = 1e-3
EDGE = 80e-12
# Each sweep point starts from its own operating point with both switches on, so the up and
# down sources feed vctrl together and the forced source carries their difference. The first
# period lets the filter's clocks start, and the next two are compared to show the point settled.
SETTLE_WINDOWS = ((PERIOD, 2 * PERIOD), (2 * PERIOD, 3 * PERIOD))
# The bench holds vref at vctrl through 100 Ohm at every sweep point. Let go, vref leaves vctrl by
# up to 1.2 mV in the filter's first periods after an operating point and takes some 20 periods to
# return, which moved code 0's mismatch by up to 0.3% of Icp. The filter's own error is measured
# once, at the signoff code, after it has run this many periods from an operating point.
FILTER_POINT = 0.9
FILTER_PERIODS = 30
FILTER_WINDOWS = ((20 * PERIOD, 25 * PERIOD), (25 * PERIOD, 30 * PERIOD))
# Where a deck lets vref go, it holds it at vctrl through the operating point and this long after.
HOLD_END = 1e-9
# Largest change from the first compared period to the second in a settled point
SETTLED_PCT = 0.1
SETTLED_V = 0.25e-3
# Switch edges: gates of each switch, points and the pulse
SWITCHES = {"up": ("up_n", "up_p"), "up_steer": ("ups_n", "ups_p"),
            "dn": ("dn_n", "dn_p"), "dn_steer": ("dns_n", "dns_p")}
SWITCH_GATES = [gate for pair in SWITCHES.values() for gate in pair]
EDGE_POINTS = (STEPS[0], 0.9, STEPS[-1])
EDGE_START = 1e-9
EDGE_PULSE = 1e-9
EDGE_STEP = 5e-12
# Nodes averaged in each window, for the switch drops and the clamp errors.
NODES = (("vctrl", "vc"), ("xcp.xcore.dup", "du"), ("xcp.xcore.ddn", "dd"), ("xcp.steer", "st"),
         ("xcp.rep", "rp"), ("vref", "vr"))
# Op-amp B's output stage is parked, so its devices have no saturation margin to show.
OUTPUT_STAGE = ("xor", "xod", "xok", "xog", "xopark", "xop", "xon")
# Op-amp A's own output stage, whose larger leg standby opens
OUTPUT_STAGE_A = ("xor", "xod", "xok", "xoks", "xog", "xop", "xon")
# Nets shared by every deck, whose operating points seed the others, and nets a source fixes
SHARED_NETS = ("icp_ref", "iamp_ref", "ivco_ref", "vmid", "vref")
SOURCE_NETS = ("vdd", "vss", "vdd_cp", "hold", "release", "vctrl")
# Files the decks print their measures to
SWEEP_FILE = "sweep_measures.txt"
EDGE_FILE = "edge_measures.txt"
STANDBY_FILE = "standby_measures.txt"

DRIVERS = """
* kit inverter pair as the source of every logic input
.subckt drive in out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends drive
* the PFD's output inverter, for the switch edges
.subckt pfd_drive in out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
Cwire out vss 10f
.ends pfd_drive
"""

BLOCK_BIAS = """
Xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias
Xvco_load ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
"""


def subckt(text, name):
    """Port list and body of one subcircuit in a netlist, or None."""
    found = re.search(rf"^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        return None
    body = [line for line in found.group(2).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
    return found.group(1).split(), body


def devices(body):
    """Transistors of a subcircuit body as {name: (model, nodes)}, names in lower case."""
    out = {}
    for line in body:
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "xX" and tokens[5].startswith("sky130_fd_pr__") \
                and "fet" in tokens[5]:
            out[tokens[0].lower()] = (tokens[5], [node.lower() for node in tokens[1:5]])
    return out


def prepared(corner, neighbours=(("cp_scf", 9), ("bias", 6))):
    """The corner, after checking that the netlist holds the pump's neighbours."""
    text = corner.netlist.read_text()
    for name, ports in neighbours:
        found = subckt(text, name)
        if found is None or len(found[0]) != ports or not found[1]:
            raise spice.BenchError(f"{name} is missing or empty in the netlist")
    return corner, BLOCK_BIAS


def mismatch_sample(corner):
    """Whether the corner's header turns the kit's mismatch models on."""
    return re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\b", corner.header.read_text(), re.I | re.M) is not None


def pwl(name, node, times, levels):
    """A PWL logic source stepping to levels[i] (0 or 1) at times[i]."""
    volts = ["0" if level == 0 else "{vdd}" for level in levels]
    points = [f"0 {volts[0]}"]
    for time, before, after in zip(times[1:], volts[:-1], volts[1:]):
        if after != before:
            points += [f"{time * 1e9:.3f}n {before}", f"{(time + EDGE) * 1e9:.3f}n {after}"]
    return f"V{name} {node} 0 PWL(" + " ".join(points) + ")"


def hold(end, held=0):
    """vref tied to vctrl through 100 Ohm, held at held (1 for always) and otherwise let go at end.

    The tie stands in for .ic and follows alter; Vhold's level can be altered between runs. The
    mismatch sweep keeps vref tied at every point because the scf_tracking row holds the filter's
    own tracking, from 20 mV off vctrl over the whole range.
    """
    return [f"Vhold hold 0 dc {held}", f"Vrelease release 0 PWL(0 1 {end * 1e9:.3f}n 1 {(end + 0.1e-9) * 1e9:.3f}n 0)",
            "Bhold vctrl vref I=min(v(hold)+v(release),1)*1e-2*(v(vctrl)-v(vref))"]


def source_probes(text):
    """Drain current vectors of the main up and down sources, from cp_core in the netlist."""
    found = subckt(text, "cp_core")
    if found is None:
        raise spice.BenchError("cp_core is missing in the netlist")
    core = devices(found[1])
    probes = []
    for name in ("xup", "xdn"):
        if name not in core:
            raise spice.BenchError(f"cp_core has no {name}")
        probes.append(f"@m.xcp.xcore.{name}.m{core[name][0].lower()}[id]")
    return probes


def code_lines(code, vdd):
    """Alter the code inputs' sources to one code."""
    return [f"alter vicp0 dc = {vdd if code & 1 else 0}", f"alter vicp1 dc = {vdd if code & 2 else 0}"]


def sweep_circuit(bias):
    """The pump with its drivers, ref clock and forced vctrl, both switches on."""
    lines = [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vcp vdd_cp 0 dc {vdd}", "Vss vss 0 dc 0", bias,
             "Vrefsrc ref_src 0 PULSE(0 {vdd} 0 80p 80p 9.92n 20n)", "Xdref ref_src ref vdd vss drive"]
    for name, level in (("up", "{vdd}"), ("upb", "0"), ("dn", "{vdd}"), ("dnb", "0")):
        lines += [f"V{name}_src {name}_src 0 dc {level}", f"Xd{name} {name}_src {name} vdd vss drive"]
    lines += ["Vicp0 icp0_src 0 dc 0", "Xdicp0 icp0_src icp0 vdd vss drive",
              "Vicp1 icp1_src 0 dc 0", "Xdicp1 icp1_src icp1 vdd vss drive",
              "Vstby stby_src 0 dc 0", "Xdstby stby_src stby vdd vss drive",
              "Vpre preset_src 0 dc 0", "Xdpre preset_src preset vdd vss drive",
              f"Vforce vctrl 0 dc {STEPS[0]}",
              # the pump supply also carries the two reference currents, which its mirrors draw
              "Xcp vdd_cp vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp"]
    return lines + hold(HOLD_END, held=1)


def seed_deck(corner, circuit, name, codes, extra=()):
    """Operating points of a circuit at mid-range and each code, each printed to a file."""
    lines = circuit + [".control", "set num_threads=1", "alter vforce dc = 0.9", *extra]
    for code in codes:
        lines += [*code_lines(code, corner.vdd), "op", f"print all > {name}_code{code}.txt"]
    return "\n".join(lines + [".endc"])


def nodesets(table, keep):
    """.nodeset lines for the nets keep accepts, from a printed operating point.

    Each deck runs one code and takes its nodesets from a seed of its own circuit, code and
    logic state, since at -40 C ngspice fell back to gmin stepping with a seed of another code
    or of the switch gates in the other state.
    """
    levels = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = ([-+0-9.eE]+)$", table, re.M)}
    if "xcp.steer" not in levels:
        raise spice.BenchError("a seed operating point has no steer")
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in sorted(levels.items())
                     if "#" not in name and keep(name))


def pump_net(name):
    """A net of the pump or the bias block, or one they share with the bench."""
    return name.startswith(("xcp.", "xbias.")) or name in SHARED_NETS


def sweep_net(name):
    """A net of the sweep circuit that no source fixes, since KLU cannot take a nodeset there."""
    return not name.endswith("_src") and name not in SOURCE_NETS


def sweep_deck(corner, bias, code, seeds, probes, reltol, filter_run=False):
    """One short transient a point from its own operating point at one code, and with filter_run the
    filter's run with vref let go."""
    stop = SETTLE_WINDOWS[-1][1]
    lines = sweep_circuit(bias) + [seeds, f".options method=trap reltol={reltol}", ".control",
                                   "set num_threads=1", "option klu", "save all " + " ".join(probes)]
    names = []
    lines += code_lines(code, corner.vdd)
    for k, value in enumerate(STEPS):
        lines += [f"alter vforce dc = {value}", f"tran 1n {stop:.4g}",
                  f"let iupdev = {probes[0]}", f"let idndev = {probes[1]}"]
        tag = f"c{code}k{k}"
        point = []
        for window, (start, end) in enumerate(SETTLE_WINDOWS):
            span = f"from={start:.4g} to={end:.4g}"
            quantities = [("vforce", "i(vforce)"), ("vcp", "i(vcp)"), ("up", "iupdev"), ("dn", "idndev")]
            quantities += [(label, f"v({node})") for node, label in NODES]
            for label, vector in quantities:
                lines.append(f"meas tran {label}w{window}{tag} avg {vector} {span}")
                point.append(f"{label}w{window}{tag}")
        # Measures go to a file, since ngspice's notes on stderr can land inside a stdout line.
        lines += ["print " + " ".join(point) + f" >> {SWEEP_FILE}", "destroy all"]
        names += point
    if filter_run:
        lines += ["alter vhold dc = 0", f"alter vforce dc = {FILTER_POINT}",
                  f"tran 1n {FILTER_PERIODS * PERIOD:.4g}", "let vreferror = v(vref)-v(vctrl)"]
        point = [f"filter{window}" for window in range(len(FILTER_WINDOWS))]
        for name, (start, end) in zip(point, FILTER_WINDOWS):
            lines.append(f"meas tran {name} avg vreferror from={start:.4g} to={end:.4g}")
        lines += ["print " + " ".join(point) + f" >> {SWEEP_FILE}", "destroy all"]
        names += point
    lines.append(".endc")
    return "\n".join(lines), names


def filter_error(values):
    """vref less vctrl (V) at the end of the filter's run; refuses a run whose error still moves."""
    first, last = values["filter0"], values["filter1"]
    if abs(last - first) > SETTLED_V:
        raise spice.BenchError(f"vref moved {abs(last - first) * 1e3:.3f} mV between the filter run's last windows, "
                               f"so it has not settled")
    return last


def point_figures(values, code, k, vdd):
    """Mismatch current, Icp, supply power and node averages of one point; refuses an unsettled one."""
    tag = f"c{code}k{k}"
    count = len(SETTLE_WINDOWS)

    def read(label, window):
        return values[f"{label}w{window}{tag}"]

    mismatch = np.array([read("vforce", w) for w in range(count)])
    icp = np.array([(abs(read("up", w)) + abs(read("dn", w))) / 2 for w in range(count)])
    if np.any(icp <= 0):
        raise spice.BenchError(f"code {code}, vctrl {STEPS[k]}: no pump current")
    drift = abs(mismatch[-1] - mismatch[0]) / icp.mean() * 100
    if drift > SETTLED_PCT:
        raise spice.BenchError(f"code {code}, vctrl {STEPS[k]}: mismatch moved {drift:.4f}% of Icp "
                               f"from one period to the next, so the point is not settled")
    for node in ("vr", "st", "rp"):
        step = abs(read(node, count - 1) - read(node, 0))
        if step > SETTLED_V:
            raise spice.BenchError(f"code {code}, vctrl {STEPS[k]}: {node} moved {step * 1e3:.3f} mV "
                                   f"from one period to the next, so the point is not settled")
    nodes = {label: np.mean([read(label, w) for w in range(count)]) for _, label in NODES}
    power = -np.mean([read("vcp", w) for w in range(count)]) * vdd
    return mismatch.mean(), icp.mean(), power, nodes


def edge_deck(corner, bias, seeds):
    """Switch gate edges for up and dn pulses, at both ends and the middle of the range."""
    on, off = EDGE_START, EDGE_START + EDGE_PULSE
    lines = [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias,
             "Vref ref 0 dc 0", "Vstby stby 0 dc 0", "Vpre preset 0 dc 0",
             "Vicp0 icp0 0 dc {vdd}", "Vicp1 icp1 0 dc 0"]
    for name, levels in (("up", [0, 1, 0]), ("upb", [1, 0, 1]), ("dn", [0, 1, 0]), ("dnb", [1, 0, 1])):
        lines += [pwl(f"{name}_src", f"{name}_src", [0.0, on, off], levels),
                  f"Xd{name} {name}_src {name} vdd vss pfd_drive"]
    lines += [f"Vforce vctrl 0 dc {EDGE_POINTS[0]}",
              "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp",
              *hold(on / 10), seeds, ".options method=trap", ".control", "set num_threads=1", "option klu"]
    names = []
    for k, value in enumerate(EDGE_POINTS):
        lines += [f"alter vforce dc = {value}", f"tran 2p {off + 2e-9:.4g} 0 {EDGE_STEP:.3g}"]
        for gate in SWITCH_GATES:
            for when, start in (("on", on), ("off", off)):
                name = f"t{gate}{when}{k}"
                lines.append(f"meas tran {name} when v(xcp.xcore.{gate})={{vdd/2}} cross=1 td={start - 0.1e-9:.4g}")
                names.append(name)
        lines += ["print " + " ".join(names[-2 * len(SWITCH_GATES):]) + f" >> {EDGE_FILE}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines), names


def skews(values):
    """N gate less P gate 50% crossing (s) of each switch, at each point and edge."""
    out = {}
    for switch, (ngate, pgate) in SWITCHES.items():
        out[switch] = np.array([[values[f"t{ngate}{when}{k}"] - values[f"t{pgate}{when}{k}"]
                                 for when in ("on", "off")] for k in range(len(EDGE_POINTS))])
    return out


def amp_devices(text):
    """Op-amp devices whose saturation margin the bench prints, per op-amp, as {name: model}.

    Op-amp A is cp_amp_a and op-amp B is cp_amp without its parked output stage.
    """
    amps = {}
    for side, cell, output in (("a", "cp_amp_a", OUTPUT_STAGE_A), ("b", "cp_amp", OUTPUT_STAGE)):
        found = subckt(text, cell)
        if found is None:
            raise spice.BenchError(f"{cell} is missing in the netlist")
        ports, body = found
        enables = {ports[8].lower()} if len(ports) > 8 else set()
        enables.add("enb")
        every = devices(body)
        missing = [name for name in output if name not in every]
        if missing:
            raise spice.BenchError(f"{cell} has no {', '.join(missing)}")
        # enable switches and the enable inverter are switches, not amplifier devices
        amplifier = {name: model for name, (model, nodes) in every.items() if nodes[1] not in enables}
        amps[side] = amplifier if side == "a" else {name: model for name, model in amplifier.items()
                                                     if name not in output}
    return amps


def gain_circuit(bias):
    """cp idle, both sources steered, with both op-amp inputs opened by a voltage injection."""
    text = (spice.CIRCUITS / "cp.spice").read_text()
    body = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            line = line.replace(" cp ", " cp_open ", 1)
        elif head == ".ends":
            line = ".ends cp_open"
        elif head in ("xamp_a", "xamp_b"):
            # inverting input (fourth node) opened, where a gate loads a low-impedance node
            side = head[-1]
            body.append(f"Vinj{side} {side}_in {tokens[4]} dc 0 ac 0")
            tokens[4] = f"{side}_in"
            line = " ".join(tokens)
        elif head == "xscf":
            continue
        body.append(line)
    if not any(line.startswith("Vinja") for line in body) or not any(line.startswith("Vinjb") for line in body):
        raise spice.BenchError("cp.spice has no Xamp_a or Xamp_b to open")
    return body + [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias,
                   "Vup up 0 dc 0", "Vupb upb 0 dc {vdd}", "Vdn dn 0 dc 0", "Vdnb dnb 0 dc {vdd}",
                   "Vref ref 0 dc 0", "Vstby stby 0 dc 0", "Vpre preset 0 dc 0",
                   "Vicp0 icp0 0 dc 0", "Vicp1 icp1 0 dc 0",
                   f"Vforce vctrl 0 dc {STEPS[0]}", f"Vvref vref 0 dc {STEPS[0]}",
                   "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp_open"]


def gain_deck(corner, bias, code, seeds, amps):
    """Each op-amp loop of the idle pump measured with the other closed, at one code and every point.

    Each point also prints its operating point, with both sources steered, for the steering
    switch drops, the clamp errors and the op-amps' saturation margins.
    """
    probes = [f"v({node})" for node, _ in NODES if node != "vref"]
    probes += [f"@m.xcp.xamp_{side}.{name}.m{model.lower()}[{quantity}]"
               for side, group in amps.items() for name, model in group.items() for quantity in ("vds", "vdsat")]
    lines = gain_circuit(bias) + [seeds, ".control", "set num_threads=1", "option klu", "set wr_singlescale"]
    lines += code_lines(code, corner.vdd)
    for k, value in enumerate(STEPS):
        tag = f"c{code}k{k}"
        lines += [f"alter vforce dc = {value}", f"alter vvref dc = {value}",
                  "op", "print " + " ".join(probes) + f" > idle_{tag}.txt", "destroy all",
                  "alter v.xcp.vinja acmag = 1", "alter v.xcp.vinjb acmag = 0", "ac dec 10 1 1e10",
                  "let loop = -v(xcp.steer)/v(xcp.a_in)", "let loopr = real(loop)", "let loopi = imag(loop)",
                  f"wrdata gain_a_{tag}.txt loopr loopi", "destroy all",
                  "alter v.xcp.vinja acmag = 0", "alter v.xcp.vinjb acmag = 1", "ac dec 10 1 1e10",
                  "let loop = -v(xcp.rep)/v(xcp.b_in)", "let loopr = real(loop)", "let loopi = imag(loop)",
                  f"wrdata gain_b_{tag}.txt loopr loopi", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def standby_deck(corner, bias, seeds):
    """Op-amp A's loop and steer less vref in standby, at the loop's code and every point."""
    lines = gain_circuit(bias) + [seeds, ".control", "set num_threads=1", "option klu", "set wr_singlescale",
                                  f"alter vstby dc = {corner.vdd}"]
    lines += code_lines(SIGNOFF_CODE, corner.vdd)
    for k, value in enumerate(STEPS):
        lines += [f"alter vforce dc = {value}", f"alter vvref dc = {value}", "op",
                  f"let standby_error{k} = v(xcp.steer)-v(vref)", f"print standby_error{k} >> {STANDBY_FILE}",
                  "destroy all", "alter v.xcp.vinja acmag = 1", "alter v.xcp.vinjb acmag = 0", "ac dec 10 1 1e10",
                  "let loop = -v(xcp.steer)/v(xcp.a_in)", "let loopr = real(loop)", "let loopi = imag(loop)",
                  f"wrdata standby_a_k{k}.txt loopr loopi", "destroy all"]
    return "\n".join(lines + [".endc"])


def loop_figures(path):
    """Low-frequency loop gain (dB) and phase margin (degrees) of one opened loop."""
    data = spice.table(path, 3)
    freq = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 2]
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise spice.BenchError(f"{path}: loop gain under one at {freq[0]:g} Hz")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise spice.BenchError(f"{path}: loop gain never falls under one")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # the loop starts at 0 degrees (negative feedback already in the sign)
    phase -= 360 * np.round(phase[0] / 360)
    cross = below[0]
    margin = 180 + np.interp(0, -np.log(mag[cross - 1:cross + 1]), phase[cross - 1:cross + 1])
    return 20 * np.log10(mag[0]), margin


def idle_points(folder, amps):
    """Node voltages of each idle operating point, by code, and the worst vds less vdsat (V) of each op-amp device."""
    worst = {}
    nodes = {code: {label: np.zeros(STEPS.size) for node, label in NODES if node != "vref"} for code in CODES}
    for code in CODES:
        for k in range(STEPS.size):
            text = read(folder / f"idle_c{code}k{k}.txt")

            def value(probe):
                found = re.search(rf"^{re.escape(probe)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
                if not found:
                    raise spice.BenchError(f"idle_c{code}k{k}.txt has no {probe}")
                return float(found.group(1))

            for node, label in NODES:
                if node != "vref":
                    nodes[code][label][k] = value(f"v({node})")
            for side, group in amps.items():
                for name, model in group.items():
                    probe = f"@m.xcp.xamp_{side}.{name}.m{model.lower()}"
                    margin = abs(value(f"{probe}[vds]")) - abs(value(f"{probe}[vdsat]"))
                    worst[side, name] = min(worst.get((side, name), np.inf), margin)
    return nodes, worst


def read(path):
    """A file the deck wrote, which must exist."""
    if not path.is_file():
        raise spice.BenchError(f"{path} is missing")
    return path.read_text()


def main():
    corner = spice.Corner.from_env()
    corner, bias = prepared(corner)
    text = corner.netlist.read_text()
    probes = source_probes(text)
    sample = mismatch_sample(corner)
    # A mismatch sample is judged at the loop's code alone.
    codes = (SIGNOFF_CODE,) if sample else CODES
    spice.run(corner, "pump_seed", spice.deck(corner, "pump operating point seeds",
                                              seed_deck(corner, sweep_circuit(bias), "seed", codes),
                                              above=["cp.spice"]))
    seed = {code: read(corner.workdir / f"seed_code{code}.txt") for code in codes}
    for name in (SWEEP_FILE, EDGE_FILE):
        (corner.workdir / name).unlink(missing_ok=True)
    names = []
    for code in codes:
        sweep, point_names = sweep_deck(corner, bias, code, nodesets(seed[code], sweep_net), probes,
                                        os.environ.get("IMPELO_PUMP_RELTOL", RELTOL),
                                        filter_run=code == SIGNOFF_CODE and not sample)
        spice.run(corner, f"pump_sweep_code{code}", spice.deck(corner, f"pump sweep, code {code}", sweep,
                                                                above=["cp.spice"]))
        names += point_names
    values = spice.measures(read(corner.workdir / SWEEP_FILE), names)
    results = {}
    for code in codes:
        points = [point_figures(values, code, k, corner.vdd) for k in range(STEPS.size)]
        mismatch = np.array([point[0] for point in points])
        icp = np.array([point[1] for point in points])
        iup, idn = icp + mismatch / 2, icp - mismatch / 2
        try:
            result = worst_mismatch(STEPS, iup, idn, icp)
        except MismatchError as error:
            raise spice.BenchError(f"code {code}: {error}, so the pump is not delivering both currents") from error
        if os.environ.get("IMPELO_PUMP_VERBOSE"):
            for k, value in enumerate(STEPS):
                print(f"code {code} vctrl {value:.2f} icp {icp[k] * 1e6:.3f} uA "
                      f"share {100 * mismatch[k] / icp[k]:+.4f}%", file=sys.stderr)
        nodes = {label: np.array([point[3][label] for point in points]) for _, label in NODES}
        results[code] = (result, icp, np.mean([point[2] for point in points]), nodes)

    # Sweep figures go first, so a broken loop still shows its mismatch.
    worst = max(codes, key=lambda code: results[code][0].worst_pct)
    spice.figure("mismatch_pct", results[worst][0].worst_pct)
    spice.figure("mismatch_at_v", results[worst][0].at_vctrl)
    spice.figure("mismatch_worst_code", worst, 0)
    for code in codes:
        result, icp, power, _ = results[code]
        spice.figure(f"mismatch_code{code}_pct", result.worst_pct)
        spice.figure(f"icp_code{code}_ua", np.mean(icp) * 1e6, 2)
        spice.figure(f"power_code{code}_mw", power * 1e3)
    result, icp, power, both = results[SIGNOFF_CODE]
    spice.figure("icp_ua", np.mean(icp) * 1e6, 2)
    spice.figure("power_mw", power * 1e3)
    if sample:
        return

    spice.run(corner, "pump_idle_seed", spice.deck(corner, "idle pump operating point seeds",
                                                   seed_deck(corner, gain_circuit(bias), "idle_seed", CODES,
                                                             ["alter vvref dc = 0.9"]),
                                                   above=["cp.spice"]))
    idle_seed = {code: read(corner.workdir / f"idle_seed_code{code}.txt") for code in CODES}
    # The edge deck's pump idles as the loop deck's does, and its filter holds as the sweep's.
    edge_seeds = "\n".join([nodesets(idle_seed[SIGNOFF_CODE], pump_net),
                            nodesets(seed[SIGNOFF_CODE], lambda name: name.startswith("xcp.xscf."))])
    edges, names = edge_deck(corner, bias, edge_seeds)
    spice.run(corner, "pump_edges", spice.deck(corner, "pump switch edges", edges, above=["cp.spice"]))
    skew = skews(spice.measures(read(corner.workdir / EDGE_FILE), names))
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for switch, table in skew.items():
            for value, (on, off) in zip(EDGE_POINTS, table):
                print(f"{switch} vctrl {value:.2f} skew on {on * 1e12:+.1f} ps off {off * 1e12:+.1f} ps",
                      file=sys.stderr)

    amps = amp_devices(text)
    for code in CODES:
        spice.run(corner, f"pump_gain_code{code}",
                  spice.deck(corner, f"pump op-amp loops, one opened at a time, code {code}",
                             gain_deck(corner, bias, code, nodesets(idle_seed[code], pump_net), amps),
                             above=["cp.spice"]))
    idle, margins = idle_points(corner.workdir, amps)
    gains = {(side, code): [loop_figures(corner.workdir / f"gain_{side}_c{code}k{k}.txt") for k in range(STEPS.size)]
             for side in "ab" for code in CODES}

    # Both switches on give the switch drops, both steered (idle) the steering switch drops, and
    # the clamp errors are the worse of the two.
    steer = idle[SIGNOFF_CODE]
    drops = {"sup": both["du"] - both["vc"], "sdn": both["vc"] - both["dd"],
             "tup": steer["du"] - steer["st"], "tdn": steer["st"] - steer["dd"],
             "cla": np.concatenate([both["st"] - both["vc"], steer["st"] - steer["vc"]]),
             "clb": np.concatenate([both["rp"] - both["vc"], steer["rp"] - steer["vc"]]),
             "scf": np.array([filter_error(values)])}
    drops = {kind: float(np.max(np.abs(value))) for kind, value in drops.items()}
    spice.figure("up_switch_drop_mv", drops["sup"] * 1e3, 1)
    spice.figure("dn_switch_drop_mv", drops["sdn"] * 1e3, 1)
    spice.figure("up_steer_drop_mv", drops["tup"] * 1e3, 1)
    spice.figure("dn_steer_drop_mv", drops["tdn"] * 1e3, 1)
    spice.figure("steer_error_mv", drops["cla"] * 1e3, 1)
    spice.figure("replica_error_mv", drops["clb"] * 1e3, 1)
    spice.figure("vref_error_mv", drops["scf"] * 1e3, 1)
    for switch, table in skew.items():
        spice.figure(f"{switch}_skew_ps", np.max(np.abs(table)) * 1e12, 1)
    spice.figure("switch_skew_ps", max(np.max(np.abs(table)) for table in skew.values()) * 1e12, 1)
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for code in CODES:
            for k, value in enumerate(STEPS):
                (gain_a, margin_a), (gain_b, margin_b) = gains["a", code][k], gains["b", code][k]
                print(f"code {code} vctrl {value:.2f} amp A {gain_a:.1f} dB {margin_a:.1f} deg, "
                      f"amp B {gain_b:.1f} dB {margin_b:.1f} deg", file=sys.stderr)
    for side in "ab":
        spice.figure(f"amp_{side}_gain_db", min(g[0] for code in CODES for g in gains[side, code]), 1)
        spice.figure(f"amp_{side}_pm_deg", min(g[1] for code in CODES for g in gains[side, code]), 1)
        for code in CODES:
            spice.figure(f"amp_{side}_gain_code{code}_db", min(g[0] for g in gains[side, code]), 1)
            spice.figure(f"amp_{side}_pm_code{code}_deg", min(g[1] for g in gains[side, code]), 1)
    for (side, name), margin in margins.items():
        spice.figure(f"amp_{side}_{name[1:]}_sat_mv", margin * 1e3, 0)

    # Op-amp A holds steer through standby with a quarter of its output current.
    (corner.workdir / STANDBY_FILE).unlink(missing_ok=True)
    spice.run(corner, "pump_standby", spice.deck(corner, "op-amp A in standby, its loop opened",
                                                 standby_deck(corner, bias, nodesets(idle_seed[SIGNOFF_CODE], pump_net)),
                                                 above=["cp.spice"]))
    errors = spice.measures(read(corner.workdir / STANDBY_FILE), [f"standby_error{k}" for k in range(STEPS.size)])
    standby = [loop_figures(corner.workdir / f"standby_a_k{k}.txt") for k in range(STEPS.size)]
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for k, value in enumerate(STEPS):
            print(f"standby vctrl {value:.2f} steer less vref {errors[f'standby_error{k}'] * 1e3:+.3f} mV, "
                  f"amp A {standby[k][0]:.1f} dB {standby[k][1]:.1f} deg", file=sys.stderr)
    spice.figure("amp_a_standby_error_mv", max(abs(value) for value in errors.values()) * 1e3, 2)
    spice.figure("amp_a_standby_gain_db", min(gain for gain, _ in standby), 1)
    spice.figure("amp_a_standby_pm_deg", min(margin for _, margin in standby), 1)

    scf.tracking(corner, DRIVERS)



if __name__ == "__main__":
    spice.bench(main, "pump")

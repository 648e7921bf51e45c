"""Pump bench: up/down mismatch over the control range with the phase clocks running."""

import os
import re
import sys

import numpy as np

from impelo import spice
from impelo.mismatch import MismatchError, worst_mismatch

STEPS = np.round(np.arange(0.45, 1.3001, 0.05), 3)
HALF = 80e-9        # up on, then down on, at each point
WINDOW = 40e-9      # averaged at the end of each half, two reference periods
RELTOL = 1e-3
SHIFT = 3e-9        # switch and vctrl edges sit between reference edges
EDGE = 80e-12
SIGNOFF_CODE = 1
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


def prepared(corner):
    """The corner, after checking that the netlist holds the pump's neighbours."""
    text = corner.netlist.read_text()
    for name, ports in (("cp_scf", 9), ("bias", 6)):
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


def sweep_deck(corner, bias, code, reltol):
    """One short transient a point, each started from its own operating point with vref at vctrl."""
    times = [0.0, HALF + SHIFT]
    lines = [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vcp vdd_cp 0 dc {vdd}", "Vss vss 0 dc 0", bias,
             "Vrefsrc ref_src 0 PULSE(0 {vdd} 0 80p 80p 9.92n 20n)", "Xdref ref_src ref vdd vss drive"]
    for name, levels in (("up", [1, 0]), ("upb", [0, 1]), ("dn", [0, 1]), ("dnb", [1, 0])):
        lines += [pwl(f"{name}_src", f"{name}_src", times, levels), f"Xd{name} {name}_src {name} vdd vss drive"]
    bits = [(code >> 0) & 1, (code >> 1) & 1]
    lines += [f"Vicp0 icp0_src 0 dc {'{vdd}' if bits[0] else 0}", "Xdicp0 icp0_src icp0 vdd vss drive",
              f"Vicp1 icp1_src 0 dc {'{vdd}' if bits[1] else 0}", "Xdicp1 icp1_src icp1 vdd vss drive",
              "Vstby stby_src 0 dc 0", "Xdstby stby_src stby vdd vss drive",
              "Vpre preset_src 0 dc 0", "Xdpre preset_src preset vdd vss drive",
              f".param vpoint={STEPS[0]}", "Vforce vctrl 0 dc {vpoint}",
              # the pump supply also carries the two reference currents, which its mirrors draw
              "Xcp vdd_cp vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp",
              ".ic v(vref)={vpoint}",
              f".options method=trap reltol={reltol}",
              ".control", "set num_threads=1", "option klu"]
    a = f"from={HALF - WINDOW:.4g} to={HALF:.4g}"
    b = f"from={2 * HALF - WINDOW:.4g} to={2 * HALF:.4g}"
    names = []
    for k, value in enumerate(STEPS):
        lines += [f"alterparam vpoint={value}", "reset", f"tran 1n {2 * HALF:.4g}",
                  f"meas tran iup{k} avg i(vforce) {a}", f"meas tran idn{k} avg i(vforce) {b}",
                  f"meas tran ipump{k} avg i(vcp) from=0 to={2 * HALF:.4g}"]
        names += [f"iup{k}", f"idn{k}", f"ipump{k}"]
        for node, label in NODES:
            lines += [f"meas tran {label}a{k} avg v({node}) {a}", f"meas tran {label}b{k} avg v({node}) {b}"]
            names += [f"{label}a{k}", f"{label}b{k}"]
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines), names


def edge_deck(corner, bias):
    """Switch gate edges for up and dn pulses, at both ends and the middle of the range."""
    on, off = EDGE_START, EDGE_START + EDGE_PULSE
    lines = [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias,
             "Vref ref 0 dc 0", "Vstby stby 0 dc 0", "Vpre preset 0 dc 0",
             "Vicp0 icp0 0 dc {vdd}", "Vicp1 icp1 0 dc 0"]
    for name, levels in (("up", [0, 1, 0]), ("upb", [1, 0, 1]), ("dn", [0, 1, 0]), ("dnb", [1, 0, 1])):
        lines += [pwl(f"{name}_src", f"{name}_src", [0.0, on, off], levels),
                  f"Xd{name} {name}_src {name} vdd vss pfd_drive"]
    lines += [f".param vpoint={STEPS[0]}", "Vforce vctrl 0 dc {vpoint}",
              "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp",
              ".ic v(vref)={vpoint}", ".options method=trap", ".control", "set num_threads=1", "option klu"]
    names = []
    for k, value in enumerate(EDGE_POINTS):
        lines += [f"alterparam vpoint={value}", "reset", f"tran 2p {off + 2e-9:.4g} 0 {EDGE_STEP:.3g}"]
        for gate in SWITCH_GATES:
            for when, start in (("on", on), ("off", off)):
                name = f"t{gate}{when}{k}"
                lines.append(f"meas tran {name} when v(xcp.xcore.{gate})={{vdd/2}} cross=1 td={start - 0.1e-9:.4g}")
                names.append(name)
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines), names


def skews(values):
    """N gate less P gate 50% crossing (s) of each switch, at each point and edge."""
    out = {}
    for switch, (ngate, pgate) in SWITCHES.items():
        out[switch] = np.array([[values[f"t{ngate}{when}{k}"] - values[f"t{pgate}{when}{k}"]
                                 for when in ("on", "off")] for k in range(len(EDGE_POINTS))])
    return out


def gain_deck(corner, bias):
    """cp with both op-amp loops opened by a voltage injection, and vref forced to vctrl."""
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
            body.append(f"Vinj{side} {side}_in {tokens[4]} dc 0 ac 1")
            tokens[4] = f"{side}_in"
            line = " ".join(tokens)
        elif head == "xscf":
            continue
        body.append(line)
    if not any(line.startswith("Vinja") for line in body) or not any(line.startswith("Vinjb") for line in body):
        raise spice.BenchError("cp.spice has no Xamp_a or Xamp_b to open")
    lines = body + [DRIVERS, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias,
                    "Vup up 0 dc 0", "Vupb upb 0 dc {vdd}", "Vdn dn 0 dc 0", "Vdnb dnb 0 dc {vdd}",
                    "Vref ref 0 dc 0", "Vstby stby 0 dc 0", "Vpre preset 0 dc 0",
                    "Vicp0 icp0 0 dc {vdd}", "Vicp1 icp1 0 dc 0",
                    f"Vforce vctrl 0 dc {STEPS[0]}", f"Vvref vref 0 dc {STEPS[0]}",
                    "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp_open",
                    ".control", "set num_threads=1", "set wr_singlescale"]
    for k, value in enumerate(STEPS):
        lines += [f"alter vforce dc = {value}", f"alter vvref dc = {value}",
                  "ac dec 10 1 1e10",
                  "let ta = -v(xcp.steer)/v(xcp.a_in)", "let tb = -v(xcp.rep)/v(xcp.b_in)",
                  "let tar = real(ta)", "let tai = imag(ta)", "let tbr = real(tb)", "let tbi = imag(tb)",
                  f"wrdata gain{k}.txt tar tai tbr tbi", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def loop_figures(path):
    """Low-frequency loop gain (dB) and phase margin (degrees) of one opened loop."""
    data = spice.table(path, 5)
    freq = data[:, 0]
    out = []
    for re_col, im_col in ((1, 2), (3, 4)):
        loop = data[:, re_col] + 1j * data[:, im_col]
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
        out.append((20 * np.log10(mag[0]), margin))
    return out


def main():
    corner = spice.Corner.from_env()
    corner, bias = prepared(corner)
    # The other codes cost a sweep each, so they run only on request.
    codes = sorted({SIGNOFF_CODE} | {int(code) for code in os.environ.get("IMPELO_PUMP_CODES", "").split()})
    results = {}
    for code in codes:
        text, names = sweep_deck(corner, bias, code, os.environ.get("IMPELO_PUMP_RELTOL", RELTOL))
        log = spice.run(corner, f"pump_sweep_code{code}",
                        spice.deck(corner, f"pump sweep, code {code}", text, above=["cp.spice"]))
        values = spice.measures(log, names)
        iup = np.array([values[f"iup{k}"] for k in range(STEPS.size)])
        idn = -np.array([values[f"idn{k}"] for k in range(STEPS.size)])
        try:
            result = worst_mismatch(STEPS, iup, idn, (iup + idn) / 2)
        except MismatchError as error:
            raise spice.BenchError(f"code {code}: {error}, so the pump is not delivering both currents") from error
        def node(label, half):
            return np.array([values[f"{label}{half}{k}"] for k in range(STEPS.size)])

        # up switch and down steering switch carry current in window a, the others in window b
        drops = {"sup": node("du", "a") - node("vc", "a"), "tdn": node("st", "a") - node("dd", "a"),
                 "sdn": node("vc", "b") - node("dd", "b"), "tup": node("du", "b") - node("st", "b"),
                 "cla": node("st", "a") - node("vc", "a"), "clb": node("rp", "a") - node("vc", "a"),
                 "scf": node("vr", "a") - node("vc", "a")}
        drops = {kind: float(np.max(np.abs(value))) for kind, value in drops.items()}
        if os.environ.get("IMPELO_PUMP_VERBOSE"):
            for k, value in enumerate(STEPS):
                print(f"code {code} vctrl {value:.2f} iup {iup[k] * 1e6:.3f} idn {idn[k] * 1e6:.3f} "
                      f"share {100 * (iup[k] - idn[k]) / ((iup[k] + idn[k]) / 2):+.3f}%", file=sys.stderr)
        power = -np.mean([values[f"ipump{k}"] for k in range(STEPS.size)]) * corner.vdd
        results[code] = (result, iup, idn, drops, power)

    # Sweep figures go first, so a broken loop still shows its mismatch.
    result, iup, idn, drops, power = results[SIGNOFF_CODE]
    spice.figure("mismatch_pct", result.worst_pct)
    spice.figure("mismatch_at_v", result.at_vctrl)
    spice.figure("icp_ua", np.mean((iup + idn) / 2) * 1e6, 2)
    spice.figure("up_switch_drop_mv", drops["sup"] * 1e3, 1)
    spice.figure("dn_switch_drop_mv", drops["sdn"] * 1e3, 1)
    spice.figure("up_steer_drop_mv", drops["tup"] * 1e3, 1)
    spice.figure("dn_steer_drop_mv", drops["tdn"] * 1e3, 1)
    spice.figure("steer_error_mv", drops["cla"] * 1e3, 1)
    spice.figure("replica_error_mv", drops["clb"] * 1e3, 1)
    spice.figure("vref_error_mv", drops["scf"] * 1e3, 1)
    spice.figure("power_mw", power * 1e3)
    for code in codes:
        if code != SIGNOFF_CODE:
            spice.figure(f"mismatch_code{code}_pct", results[code][0].worst_pct)
            spice.figure(f"power_code{code}_mw", results[code][4] * 1e3)
    # A mismatch sample is judged on its mismatch alone, so it skips the edge and loop-gain runs.
    if mismatch_sample(corner):
        return
    log = spice.run(corner, "pump_edges",
                    spice.deck(corner, "pump switch edges", *edge_deck(corner, bias)[:1], above=["cp.spice"]))
    _, names = edge_deck(corner, bias)
    skew = skews(spice.measures(log, names))
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for switch, table in skew.items():
            for value, (on, off) in zip(EDGE_POINTS, table):
                print(f"{switch} vctrl {value:.2f} skew on {on * 1e12:+.1f} ps off {off * 1e12:+.1f} ps",
                      file=sys.stderr)
    for switch, table in skew.items():
        spice.figure(f"{switch}_skew_ps", np.max(np.abs(table)) * 1e12, 1)
    spice.figure("switch_skew_ps", max(np.max(np.abs(table)) for table in skew.values()) * 1e12, 1)
    spice.run(corner, "pump_gain",
              spice.deck(corner, "pump op-amp loops", gain_deck(corner, bias), above=["cp.spice"]))
    gains = [loop_figures(corner.workdir / f"gain{k}.txt") for k in range(STEPS.size)]
    if os.environ.get("IMPELO_PUMP_VERBOSE"):
        for value, ((gain_a, margin_a), (gain_b, margin_b)) in zip(STEPS, gains):
            print(f"vctrl {value:.2f} amp A {gain_a:.1f} dB {margin_a:.1f} deg, "
                  f"amp B {gain_b:.1f} dB {margin_b:.1f} deg", file=sys.stderr)
    spice.figure("amp_a_gain_db", min(g[0][0] for g in gains), 1)
    spice.figure("amp_a_pm_deg", min(g[0][1] for g in gains), 1)
    spice.figure("amp_b_gain_db", min(g[1][0] for g in gains), 1)
    spice.figure("amp_b_pm_deg", min(g[1][1] for g in gains), 1)


if __name__ == "__main__":
    spice.bench(main, "pump")

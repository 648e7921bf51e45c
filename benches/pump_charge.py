"""The pump's static phase error over the range, from its net charge with the PFD and its own filter."""

from benches.pump import PERIOD, SIGNOFF_CODE
from impelo import spice
from impelo.charge import Point, phase_error, sensitivity, settled
from impelo.edges import MeasurementError

REF_DELAY = 5e-9
# Each point runs in a deck of its own from its own operating point, with vref tied to the forced
# vctrl for the first TIE_PERIODS and then on its own filter, and its last two windows must agree.
# From the operating point every point we traced at the four temperature ends of ss, tt and ff
# settled within 0.1 ps by the 12th period (doc/failures/pump-range-bench-cost.md), where a point
# entered from the one before needed 40 to 60 periods after a step of vctrl or of the code, and the
# point at 0.45 V and code 3 at ss, 1.71 V and -40 C still moved 0.59 ps after 80 periods.
TIE_PERIODS = 2
SETTLE_PERIODS = 12
# Code 0's replica loop settles slowest. At 1.3 V, ss, 1.71 V and -40 C its periods scattered by
# up to 1.3 ps up to the 14th period and then agreed within 0.05 ps.
CODE_ZERO_SETTLE_PERIODS = 20
# Windows hold an even count, because the net charge alternates between two levels period by period.
# Over 4 periods settled points still scattered by up to 0.7 ps from window to window at tt and
# -40 C, so each window holds 8.
WINDOW_PERIODS = 8
# At reltol 1e-3 the net charge read 1.8 fC a period (36 ps) off the figure at 1e-4 (tt, 0.875 V,
# code 1), and at 3e-4 single periods scattered by 0.3 fC at 1.25 V, ss and -40 C, where at 1e-4
# they repeat within 0.01 fC.
RELTOL = 1e-4
SETTLED_S = 0.5e-12
SETTLED_V = 0.2e-3
SWEEP = (0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.3)
MID = 0.875
OFFSET = 5e-3


def range_points():
    """(vctrl, code, op-amp A offset): the loop's code over the range, every code at the top, the
    middle and the bottom, and op-amp A's forced offsets at the middle."""
    points = [(value, SIGNOFF_CODE, 0.0) for value in SWEEP]
    points += [(SWEEP[-1], code, 0.0) for code in (3, 2, 0)]
    points += offset_points()
    points += [(MID, code, 0.0) for code in (0, 2, 3)]
    points += [(SWEEP[0], code, 0.0) for code in (3, 2, 0)]
    return points


def offset_points():
    """The middle at the loop's code with op-amp A's offset at +5, 0 and -5 mV."""
    return [(MID, SIGNOFF_CODE, offset) for offset in (OFFSET, 0.0, -OFFSET)]


def op_amp_a_offset(text, source, name, node):
    """cp.spice with a source in series with op-amp A's vref input, as name from node to vref."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == "xamp_a"]
    if len(found) != 1:
        raise spice.BenchError("cp.spice does not hold exactly one Xamp_a")
    fields = lines[found[0]].split()
    inputs = [k for k in range(1, len(fields) - 1) if fields[k].lower() == "vref"]
    if len(inputs) != 1:
        raise spice.BenchError("Xamp_a does not take vref at exactly one port")
    fields[inputs[0]] = node
    lines[found[0]] = " ".join(fields)
    lines.insert(found[0], f"{name} {node} vref {source}")
    return "\n".join(lines) + "\n"


def with_offset(text, offset):
    """cp.spice with op-amp A's input offset forced to a fixed value."""
    return op_amp_a_offset(text, f"dc {offset:.6g}", "Vamp_a_offset", "vref_amp_a")


def periods(code):
    """Periods a point at the code runs."""
    return (CODE_ZERO_SETTLE_PERIODS if code == 0 else SETTLE_PERIODS) + 2 * WINDOW_PERIODS


def windows(code):
    """A point's last two windows, as (start, end) in seconds from its start."""
    end = periods(code) * PERIOD
    return [(end - 2 * WINDOW_PERIODS * PERIOD, end - WINDOW_PERIODS * PERIOD),
            (end - WINDOW_PERIODS * PERIOD, end)]


def charge_deck(point, k, bias, drivers, probes, cp_copy, measures_file):
    """The PFD with in-phase ref and div, and the pump with its filter on a forced vctrl, at one point."""
    vctrl, code, _ = point
    stop = periods(code) * PERIOD
    tie = TIE_PERIODS * PERIOD
    clock = f"PULSE(0 {{vdd}} {REF_DELAY:.4g} 100p 100p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})"
    lines = [drivers, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias, f".include {cp_copy}",
             f"Vrefsrc ref_src 0 {clock}", "Xdref ref_src ref vdd vss drive",
             f"Vdivsrc div_src 0 {clock}", "Xddiv div_src div vdd vss drive",
             "Ven pfd_en_src 0 dc {vdd}", "Xden pfd_en_src pfd_en vdd vss drive",
             "Vstby stby_src 0 dc 0", "Xdstby stby_src stby vdd vss drive",
             "Vpre preset_src 0 dc 0", "Xdpre preset_src preset vdd vss drive"]
    for bit in range(2):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vicp{bit} icp{bit}_src 0 dc {level}", f"Xdicp{bit} icp{bit}_src icp{bit} vdd vss drive"]
    lines += [
        # The source forces vctrl through 100 Ohm onto the loop filter's 1.43 pF, since trap
        # rings on the current of a source tied straight to the pump's capacitance.
        f"Vforce force 0 dc {vctrl}", "Rforce force vctrl 100", "Cforce vctrl 0 1.43p",
        "Xpfd vdd vss ref div pfd_en up upb dn dnb lock_ok pfd",
        # C1's preset switch reaches vctrl, where the loop filter would hold it
        "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp",
        # vref starts at vctrl, since the operating point leaves it on the held charge
        f".ic v(vref)={vctrl}",
        f"Vtie tie 0 PWL(0 1 {tie * 1e9:.4f}n 1 {tie * 1e9 + 0.1:.4f}n 0)",
        "Btie vctrl vref I=v(tie)*1e-2*(v(vctrl)-v(vref))",
        f".options method=trap reltol={RELTOL}", ".control", "set num_threads=1", "option klu",
        "save i(vforce) v(vref) v(vctrl) v(xcp.steer) " + " ".join(probes), f"tran 1n {stop:.6g}",
        f"let iupdev = {probes[0]}", f"let idndev = {probes[1]}",
        "let vreferror = v(vref)-v(vctrl)", "let steererror = v(xcp.steer)-v(vref)"]
    names = []
    for window, (start, end) in enumerate(windows(code)):
        span = f"from={start:.6g} to={end:.6g}"
        for label, kind, vector in (("q", "integ", "i(vforce)"), ("up", "avg", "iupdev"),
                                    ("dn", "avg", "idndev"), ("vr", "avg", "vreferror"),
                                    ("st", "avg", "steererror")):
            name = f"{label}w{window}p{k}"
            lines.append(f"meas tran {name} {kind} {vector} {span}")
            names.append(name)
    # Measures go to a file, since ngspice's notes on stderr can land inside a stdout line.
    lines += ["print " + " ".join(names) + f" >> {measures_file}", ".endc"]
    return "\n".join(lines), names


def point_results(values, points):
    """Each point's settled error, Icp and clamp errors; refuses a point that has not settled."""
    out = []
    for k, (vctrl, code, offset) in enumerate(points):
        errors, vrefs = [], []
        for window in range(2):
            icp = (abs(values[f"upw{window}p{k}"]) + abs(values[f"dnw{window}p{k}"])) / 2
            errors.append(phase_error(values[f"qw{window}p{k}"], WINDOW_PERIODS, icp))
            vrefs.append(values[f"vrw{window}p{k}"])
        where = f"vctrl {vctrl} V, code {code}, op-amp A offset {offset * 1e3:+.0f} mV"
        try:
            error = settled(errors, vrefs, SETTLED_S, SETTLED_V)
        except MeasurementError as failure:
            raise spice.BenchError(f"{where}: {failure} after {periods(code)} periods, so the point has not settled") \
                from failure
        out.append(Point(vctrl, code, error, icp, values[f"vrw1p{k}"], values[f"stw1p{k}"]))
    return out


def run(corner, name, points, bias, drivers, probes):
    """Run each point in a deck of its own and return their results."""
    text = (spice.CIRCUITS / "cp.spice").read_text()
    values = {}
    for k, point in enumerate(points):
        copy = corner.workdir / f"{name}_p{k}_cp.spice"
        copy.write_text(with_offset(text, point[2]))
        measures_file = corner.workdir / f"{name}_p{k}_measures.txt"
        measures_file.unlink(missing_ok=True)
        body, point_names = charge_deck(point, k, bias, drivers, probes, copy, measures_file.name)
        title = f"pump net charge at {point[0]} V, code {point[1]}, op-amp A offset {point[2] * 1e3:+.0f} mV"
        spice.run(corner, f"{name}_p{k}", spice.deck(corner, title, body))
        if not measures_file.is_file():
            raise spice.BenchError(f"{measures_file} is missing")
        values.update(spice.measures(measures_file.read_text(), point_names))
    return point_results(values, points)


def offset_sensitivity(results):
    """Change of the error for a unit of op-amp A offset (s/V), from the forced points at the middle."""
    forced = [(offset, point.error) for point, (vctrl, code, offset) in results
              if vctrl == MID and code == SIGNOFF_CODE]
    try:
        return sensitivity([offset for offset, _ in forced], [error for _, error in forced])
    except MeasurementError as failure:
        raise spice.BenchError(f"op-amp A's offset sensitivity: {failure}") from failure


def middle_point(results):
    """The result at the middle and the loop's code with no forced offset."""
    found = [point for point, (vctrl, code, offset) in results
             if vctrl == MID and code == SIGNOFF_CODE and offset == 0]
    if len(found) != 1:
        raise spice.BenchError("the charge deck has no single point at the middle without a forced offset")
    return found[0]


def running_offset(results):
    """Steer less vref (V) at the middle and the loop's code with no forced offset."""
    return middle_point(results).steer_error

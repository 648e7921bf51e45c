"""The pump's static phase error over the range, from its net charge with the PFD and its own filter."""

import numpy as np

from benches.pump import PERIOD, SIGNOFF_CODE
from impelo import spice
from impelo.charge import Point, phase_error, sensitivity, settled
from impelo.edges import MeasurementError

REF_DELAY = 5e-9
# Each point runs a count of reference periods from the last one's state, and its last two
# windows must agree. Where vctrl steps, vref is tied to it for the first TIE_PERIODS and then runs
# on its own filter, whose lag row scf_tracking holds to a few periods. A step still takes the
# longest count, since at ss, 1.71 V and -40 C the error at 1.05 V moved 0.58 ps between windows
# after 24 periods with the tie. A change of code gets the replica loop's count (code 0 at 1.3 V
# and ss, -40 C still moved 0.4 fC from the 5th to the 15th period), and op-amp A's offset the
# least (one mismatch sample at tt still moved 0.57 ps between windows after 15 periods).
FIRST_PERIODS = 48
TIE_PERIODS = 2
STEP_PERIODS = 50
LONG_STEP = 0.15
LONG_STEP_PERIODS = 60
CODE_PERIODS = 40
# Code 0 gets more, because its replica loop settles slowest. After 40 periods the last point (0.45 V,
# code 0, from code 2) moved 1.96 ps between windows at ss, 1.71 V and -40 C, and after 60 periods 0.00 ps.
CODE_ZERO_PERIODS = 60
OFFSET_PERIODS = 33
# Windows hold an even count, because the net charge alternates between two levels period by period.
# Over 4 periods settled points still scattered by up to 0.7 ps from window to window at tt and
# -40 C, so each window holds 8.
WINDOW_PERIODS = 8
RAMP = 1e-9
# At reltol 1e-3 the net charge read 1.8 fC a period (36 ps) off the figure at 1e-4 (tt, 0.875 V,
# code 1), and at 3e-4 single periods scattered by 0.3 fC at 1.25 V, ss and -40 C, where at 1e-4
# they repeat within 0.01 fC.
RELTOL = 1e-4
SETTLED_S = 0.5e-12
SETTLED_V = 0.2e-3
SWEEP = (0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.3)
MID = 0.875
OFFSET = 5e-3
MEASURES_FILE = "charge_measures.txt"


def range_points():
    """(vctrl, code, op-amp A offset) in run order: the loop's code over the range, then every code
    at the top, the middle and the bottom, with op-amp A's forced offsets at the middle.

    Code 0 is entered only by a change of code, since after a long step at code 0 the replica
    loop still moved the error by 1.9 ps in the last windows of 60 periods (tt, -40 C)."""
    points = [(value, SIGNOFF_CODE, 0.0) for value in SWEEP]
    points += [(SWEEP[-1], code, 0.0) for code in (3, 2, 0)]
    points += offset_points()
    points += [(MID, code, 0.0) for code in (0, 2, 3)]
    points += [(SWEEP[0], code, 0.0) for code in (3, 2, 0)]
    return points


def offset_points():
    """The middle at the loop's code with op-amp A's offset at +5, 0 and -5 mV.

    Two steps of 5 mV settle better than one of 10 mV. The -5 mV point of mismatch seed 6 at tt moved
    0.31 ps between its windows after 33 periods when entered from 0 mV, and 0.15 ps from +5 mV."""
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


def with_offset_source(text, schedule):
    """cp.spice with op-amp A's input offset stepping through the schedule."""
    return op_amp_a_offset(text, f"PWL({schedule})", "Vamp_a_offset", "vref_amp_a")


def counts(points):
    """Periods each point runs, by what changed from the point before."""
    out = [FIRST_PERIODS]
    for before, point in zip(points[:-1], points[1:]):
        step = abs(point[0] - before[0])
        if step > 0:
            out.append(LONG_STEP_PERIODS if step > LONG_STEP else STEP_PERIODS)
        else:
            if point[1] == before[1]:
                out.append(OFFSET_PERIODS)
            else:
                out.append(CODE_ZERO_PERIODS if point[1] == 0 else CODE_PERIODS)
    return out


def starts(points):
    """Start time of each point and the end of the last."""
    return list(np.concatenate([[0], np.cumsum(counts(points))]) * PERIOD)


def steps(points, values, edge):
    """PWL pairs stepping through one value a point, each change ramped over edge at the point's start."""
    begin = starts(points)
    pairs = [(0.0, values[0])]
    for k in range(1, len(points)):
        if values[k] != values[k - 1]:
            pairs += [(begin[k], values[k - 1]), (begin[k] + edge, values[k])]
    return pairs


def schedule(points, index, edge):
    """PWL text for one column of the points."""
    return " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in
                    steps(points, [point[index] for point in points], edge))


def code_source(points, bit):
    """A logic PWL source for one bit of the code, ramped like the forced vctrl."""
    pairs = steps(points, [(code >> bit) & 1 for _, code, _ in points], RAMP)
    text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in pairs)
    return f"Vicp{bit} icp{bit}_src 0 PWL({text})"


def tie_source(points):
    """A PWL level, 1 for the first TIE_PERIODS of every point where vctrl steps, and 0 after."""
    begin = starts(points)
    pairs = []
    for k, point in enumerate(points):
        if k == 0 or point[0] != points[k - 1][0]:
            release = begin[k] + TIE_PERIODS * PERIOD
            if k > 0:
                pairs.append((begin[k] - RAMP / 10, 0))
            pairs += [(begin[k], 1), (release, 1), (release + RAMP / 10, 0)]
    text = " ".join(f"{time * 1e9:.4f}n {level}" for time, level in pairs)
    return f"Vtie tie 0 PWL({text})"


def windows(points, k):
    """The last two windows of point k, as (start, end) in seconds."""
    end = starts(points)[k + 1]
    return [(end - 2 * WINDOW_PERIODS * PERIOD, end - WINDOW_PERIODS * PERIOD),
            (end - WINDOW_PERIODS * PERIOD, end)]


def charge_deck(points, bias, drivers, probes, cp_copy):
    """The PFD with in-phase ref and div, the pump with its filter, vctrl forced through the points."""
    stop = starts(points)[-1]
    clock = f"PULSE(0 {{vdd}} {REF_DELAY:.4g} 100p 100p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})"
    lines = [drivers, "Vdd vdd 0 dc {vdd}", "Vss vss 0 dc 0", bias, f".include {cp_copy}",
             f"Vrefsrc ref_src 0 {clock}", "Xdref ref_src ref vdd vss drive",
             f"Vdivsrc div_src 0 {clock}", "Xddiv div_src div vdd vss drive",
             "Ven pfd_en_src 0 dc {vdd}", "Xden pfd_en_src pfd_en vdd vss drive",
             "Vstby stby_src 0 dc 0", "Xdstby stby_src stby vdd vss drive",
             "Vpre preset_src 0 dc 0", "Xdpre preset_src preset vdd vss drive",
             code_source(points, 0), "Xdicp0 icp0_src icp0 vdd vss drive",
             code_source(points, 1), "Xdicp1 icp1_src icp1 vdd vss drive",
             # The source forces vctrl through 100 Ohm onto the loop filter's 1.43 pF, since trap
             # rings on the current of a source tied straight to the pump's capacitance.
             f"Vforce force 0 PWL({schedule(points, 0, RAMP)})", "Rforce force vctrl 100", "Cforce vctrl 0 1.43p",
             "Xpfd vdd vss ref div pfd_en up upb dn dnb lock_ok pfd",
             # C1's preset switch reaches vctrl, where the loop filter would hold it
             "Xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl vctrl vref cp",
             # vref starts at the first point, since the operating point leaves it on the held charge
             f".ic v(vref)={points[0][0]}",
             tie_source(points), "Btie vctrl vref I=v(tie)*1e-2*(v(vctrl)-v(vref))",
             f".options method=trap reltol={RELTOL}", ".control", "set num_threads=1", "option klu",
             "save i(vforce) v(vref) v(vctrl) v(xcp.steer) " + " ".join(probes), f"tran 1n {stop:.6g}",
             f"let iupdev = {probes[0]}", f"let idndev = {probes[1]}",
             "let vreferror = v(vref)-v(vctrl)", "let steererror = v(xcp.steer)-v(vref)"]
    names = []
    for k in range(len(points)):
        point = []
        for window, (start, end) in enumerate(windows(points, k)):
            span = f"from={start:.6g} to={end:.6g}"
            for label, kind, vector in (("q", "integ", "i(vforce)"), ("up", "avg", "iupdev"),
                                        ("dn", "avg", "idndev"), ("vr", "avg", "vreferror"),
                                        ("st", "avg", "steererror")):
                name = f"{label}w{window}p{k}"
                lines.append(f"meas tran {name} {kind} {vector} {span}")
                point.append(name)
        lines.append("print " + " ".join(point) + f" >> {MEASURES_FILE}")
        names += point
    lines.append(".endc")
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
            raise spice.BenchError(f"{where}: {failure} after {counts(points)[k]} periods, so the point has not settled") \
                from failure
        out.append(Point(vctrl, code, error, icp, values[f"vrw1p{k}"], values[f"stw1p{k}"]))
    return out


def run(corner, name, points, bias, drivers, probes):
    """Run the points in one deck and return their results."""
    text = (spice.CIRCUITS / "cp.spice").read_text()
    copy = corner.workdir / f"{name}_cp.spice"
    copy.write_text(with_offset_source(text, schedule(points, 2, RAMP)))
    (corner.workdir / MEASURES_FILE).unlink(missing_ok=True)
    body, names = charge_deck(points, bias, drivers, probes, copy)
    spice.run(corner, name, spice.deck(corner, f"pump net charge, {len(points)} points", body))
    path = corner.workdir / MEASURES_FILE
    if not path.is_file():
        raise spice.BenchError(f"{path} is missing")
    return point_results(spice.measures(path.read_text(), names), points)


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

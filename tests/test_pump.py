import numpy as np
import pytest

from benches import pump
from impelo.spice import BenchError

AMP = """
.subckt cp_amp vdd vss inp inn first out vbo ibias en
XIenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOffn ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM1 g1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
XP1 g1 inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1
XOr on1 vbo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XOd on1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
XOk og on1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4
XOg og og vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4
XOpark og on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XOp out og vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20
XOn out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
XCc first cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cp_amp
.subckt cp_amp_a vdd vss inp inn first out vbo ibias en
XM1 g1 d1 m1 vss sky130_fd_pr__nfet_01v8 w=16 l=1
XRm1 m1 vss vss sky130_fd_pr__res_high_po w=2 l=41
XP1 g1 inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4
XOr on1 vbo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XOd on1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
XOk og on1 ok vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
XOks og on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
XOsw ok en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XOg og og vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4
XOp out og vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20
XOn out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
.ends cp_amp_a
"""


def settled_values(code=1, k=0, mismatch=(1e-9, 1e-9), icp=50e-6, node_step=0.0):
    values = {}
    for window in range(len(pump.SETTLE_WINDOWS)):
        tag = f"w{window}c{code}k{k}"
        values[f"vforce{tag}"] = mismatch[window]
        values[f"vcp{tag}"] = -1e-4
        values[f"up{tag}"] = -icp
        values[f"dn{tag}"] = icp
        for _, label in pump.NODES:
            values[f"{label}{tag}"] = 0.9 + (node_step if window and label == "rp" else 0.0)
    return values


def test_a_settled_point_gives_its_mismatch_and_icp():
    mismatch, icp, power, nodes = pump.point_figures(settled_values(mismatch=(1e-8, 1.2e-8)), 1, 0, 1.8)
    assert mismatch == pytest.approx(1.1e-8)
    assert icp == pytest.approx(50e-6)
    assert power == pytest.approx(1.8e-4)
    assert nodes["rp"] == pytest.approx(0.9)


def test_a_point_whose_mismatch_moves_is_refused():
    step = 50e-6 * (pump.SETTLED_PCT / 100) * 1.5
    with pytest.raises(BenchError, match="not settled"):
        pump.point_figures(settled_values(mismatch=(0.0, step)), 1, 0, 1.8)


def test_a_point_whose_replica_moves_is_refused():
    with pytest.raises(BenchError, match="rp moved"):
        pump.point_figures(settled_values(node_step=2 * pump.SETTLED_V), 1, 0, 1.8)


def test_a_point_without_pump_current_is_refused():
    with pytest.raises(BenchError, match="no pump current"):
        pump.point_figures(settled_values(icp=0.0), 1, 0, 1.8)


def test_a_missing_measure_is_an_error():
    values = settled_values()
    del values["upw1c1k0"]
    with pytest.raises(KeyError):
        pump.point_figures(values, 1, 0, 1.8)


def test_the_filter_error_is_its_last_window():
    assert pump.filter_error({"filter0": 1.0e-4, "filter1": 1.1e-4}) == pytest.approx(1.1e-4)


def test_a_filter_still_moving_is_refused():
    with pytest.raises(BenchError, match="not settled"):
        pump.filter_error({"filter0": 0.0, "filter1": 2 * pump.SETTLED_V})


def table(levels):
    return "\n".join(f"{name} = {value:.6e}" for name, value in levels.items())


def test_pump_nodesets_keep_the_pump_and_bias_nets():
    levels = {"xcp.steer": 0.9, "xcp.vbn": 0.60, "icp_ref": 1.0, "xbias.nb": 0.66, "xdup.mid": 0.0,
              "m.xcp.xamp_a.xtn.msky130_fd_pr__nfet_01v8#body": 0.0}
    lines = pump.nodesets(table(levels), pump.pump_net).splitlines()
    assert ".nodeset v(xcp.steer)=0.9" in lines
    assert ".nodeset v(xbias.nb)=0.66" in lines
    assert ".nodeset v(icp_ref)=1" in lines
    assert not any("mid" in line or "#" in line for line in lines)


def test_sweep_nodesets_leave_out_the_nets_a_source_fixes():
    levels = {"xcp.steer": 0.9, "xdup.mid": 0.0, "up_src": 1.8, "vdd": 1.8, "vctrl": 0.9}
    lines = pump.nodesets(table(levels), pump.sweep_net)
    assert "xdup.mid" in lines
    assert "up_src" not in lines and "v(vdd)" not in lines and "v(vctrl)" not in lines


def test_a_seed_without_steer_is_refused():
    with pytest.raises(BenchError):
        pump.nodesets(table({"xbias.nb": 0.66}), pump.pump_net)


def test_the_amplifier_devices_leave_out_the_switches_and_op_amp_b_its_output_stage():
    amps = pump.amp_devices(AMP)
    assert set(amps["a"]) == {"xm1", "xp1", "xor", "xod", "xok", "xoks", "xog", "xop", "xon"}
    assert set(amps["b"]) == {"xm1", "xp1"}
    assert amps["a"]["xp1"] == "sky130_fd_pr__pfet_01v8_lvt"


def test_an_op_amp_without_its_output_stage_is_refused():
    with pytest.raises(BenchError, match="cp_amp has no xop"):
        pump.amp_devices(AMP.replace("XOp out", "XOq out", 1))
    with pytest.raises(BenchError, match="cp_amp_a has no xoks"):
        pump.amp_devices(AMP.replace("XOks og", "XOkt og"))


def test_a_netlist_without_op_amp_a_is_refused():
    with pytest.raises(BenchError, match="cp_amp_a is missing"):
        pump.amp_devices(AMP[:AMP.index(".subckt cp_amp_a")])


def test_idle_points_give_the_worst_margin_of_each_device(tmp_path):
    amps = {"a": {"xm1": "sky130_fd_pr__nfet_01v8"}, "b": {"xp1": "sky130_fd_pr__pfet_01v8_lvt"}}
    for code in pump.CODES:
        for k in range(pump.STEPS.size):
            vds = 0.3 - 0.001 * k
            lines = [f"v({node}) = 9.000000e-01" for node, _ in pump.NODES if node != "vref"]
            lines += [f"@m.xcp.xamp_a.xm1.msky130_fd_pr__nfet_01v8[vds] = {vds}",
                      "@m.xcp.xamp_a.xm1.msky130_fd_pr__nfet_01v8[vdsat] = 0.2",
                      "@m.xcp.xamp_b.xp1.msky130_fd_pr__pfet_01v8_lvt[vds] = -0.5",
                      "@m.xcp.xamp_b.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] = -0.1"]
            (tmp_path / f"idle_c{code}k{k}.txt").write_text("\n".join(lines) + "\n")
    nodes, worst = pump.idle_points(tmp_path, amps)
    assert worst["a", "xm1"] == pytest.approx(0.1 - 0.001 * (pump.STEPS.size - 1))
    assert worst["b", "xp1"] == pytest.approx(0.4)
    assert np.all(nodes[1]["st"] == 0.9)


def test_a_missing_idle_point_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        pump.idle_points(tmp_path, {"a": {}, "b": {}})


def write_loop(path, gain, poles):
    freq = np.logspace(0, 10, 101)
    s = 2j * np.pi * freq
    loop = gain * np.prod([1 / (1 + s / (2 * np.pi * pole)) for pole in poles], axis=0)
    np.savetxt(path, np.column_stack([freq, loop.real, loop.imag]))


def test_a_two_pole_loop_gives_its_gain_and_margin(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, 1e4, [1e3, 1e7])
    gain, margin = pump.loop_figures(path)
    assert gain == pytest.approx(80, abs=0.1)
    # crossover near 7.9 MHz, where the second pole takes about 38 degrees
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.786)), abs=1.5)


def test_a_loop_under_one_at_the_start_is_refused(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, 0.5, [1e3])
    with pytest.raises(BenchError, match="under one"):
        pump.loop_figures(path)

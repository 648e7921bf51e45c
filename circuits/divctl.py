"""Writes circuits/divctl.spice, the flat counter netlist, from its repeated cells."""

from pathlib import Path

lines = []
def area(w):
    return f"ad={w*0.29:.2f} as={w*0.29:.2f} pd={2*w+0.58:.2f} ps={2*w+0.58:.2f}"
def p(name, d, g, s, w, why):
    lines.append(f"x{name} {d} {g} {s} vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 {area(w)} ; {why}")
def n(name, d, g, s, w, why):
    lines.append(f"x{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 {area(w)} ; {why}")
def inv(name, y, a, wp, wn, why_p, why_n="half the pfet"):
    p(name + "_p", y, a, "vdd", wp, why_p)
    n(name + "_n", y, a, "vss", wn, why_n)
def head(text):
    lines.append("")
    lines.append("* " + text)

def tspc(name, d, q, force, note=""):
    # positive-edge TSPC with output q = not d
    x, y, a, b, c = f"{name}x", f"{name}y", f"{name}a", f"{name}b", f"{name}c"
    p(name + "_p1", a, d, "vdd", 0.84, "input stage, one pclk cycle")
    p(name + "_p2", x, "ck", a, 0.84, "in series with the data pfet")
    n(name + "_n1", x, d, "vss", 0.42, "single nfet, minimum")
    p(name + "_p3", y, "ck", "vdd", 0.84, "precharge has the pclk low phase")
    n(name + "_n2", y, x, b, 0.84, "evaluate before the output stage")
    n(name + "_n3", b, "ck", "vss", 0.84, "evaluate before the output stage")
    p(name + "_p4", q, y, "vdd", 0.84, "drives two or three gates" if not note else note)
    n(name + "_n4", q, y, c, 0.84, "two in series")
    n(name + "_n5", c, "ck", "vss", 0.84, "two in series")
    if force == "low":
        n(name + "_r", q, "rsti", "vss", 0.42, "reset, output floats while ck is low")
    elif force == "high":
        p(name + "_r", q, "rstb", "vdd", 0.42, "reset, output floats while ck is low")

head("reset and clock buffers")
inv("rb", "rstb", "rst", 0.84, 0.42, "reset only, not timed")
inv("ri", "rsti", "rstb", 0.84, 0.42, "reset only, not timed")
inv("cb", "pclkb", "pclk", 1.26, 0.63, "drives the clock driver and the static flip-flop")
inv("ck", "ck", "pclkb", 3.0, 1.5, "drives 28 clock gates")

head("program counter, three inverting flip-flops in a ring")
tspc("fu", "w", "u", "low")
tspc("fv", "u", "v", "high")

head("static flip-flop for w, which feeds div")
p("fw_p1", "fwa", "v", "vdd", 0.84, "master input, one pclk cycle")
p("fw_p2", "mb", "ck", "fwa", 0.84, "in series")
n("fw_n1", "mb", "pclkb", "fwb", 0.63, "in series")
n("fw_n2", "fwb", "v", "vss", 0.63, "in series")
inv("fw_m", "m", "mb", 0.84, 0.42, "master keeper, minimum")
p("fw_p3", "fwc", "m", "vdd", 0.42, "keeper, minimum")
p("fw_p4", "mb", "pclkb", "fwc", 0.42, "keeper, minimum")
n("fw_n3", "mb", "ck", "fwd", 0.42, "keeper, minimum")
n("fw_n4", "fwd", "m", "vss", 0.42, "keeper, minimum")
p("fw_p5", "fwe", "mb", "vdd", 1.26, "slave input, sets the div edge")
p("fw_p6", "q", "pclkb", "fwe", 1.26, "in series")
n("fw_n5", "q", "ck", "fwf", 0.84, "in series")
n("fw_n6", "fwf", "mb", "vss", 0.84, "in series")
p("fw_p7", "w", "q", "vdd", 1.26, "drives six gates")
p("fw_p8", "w", "rstb", "vdd", 0.42, "reset only")
n("fw_n7", "w", "q", "fwg", 1.26, "two in series")
n("fw_n8", "fwg", "rstb", "vss", 1.26, "two in series")
p("fw_p9", "fwh", "w", "vdd", 0.42, "slave keeper, minimum")
p("fw_p10", "q", "ck", "fwh", 0.42, "slave keeper, minimum")
n("fw_n9", "q", "pclkb", "fwi", 0.42, "slave keeper, minimum")
n("fw_n10", "fwi", "w", "vss", 0.42, "slave keeper, minimum")

head("load in the last program state (v and w high)")
p("lb_p1", "loadb", "v", "vdd", 0.84, "one pclk cycle to settle")
p("lb_p2", "loadb", "w", "vdd", 0.84, "one pclk cycle to settle")
n("lb_n1", "loadb", "v", "lbx", 0.84, "two in series")
n("lb_n2", "lbx", "w", "vss", 0.84, "two in series")
inv("ld", "load", "loadb", 1.26, 0.63, "drives six gates")

head("swallow count as a thermometer, tb_k low when S > k")
p("t0_p1", "t0x", "s0", "vdd", 1.26, "three in series, static")
p("t0_p2", "t0y", "s1", "t0x", 1.26, "three in series, static")
p("t0_p3", "tb0", "s2", "t0y", 1.26, "three in series, static")
n("t0_n1", "tb0", "s0", "vss", 0.42, "minimum")
n("t0_n2", "tb0", "s1", "vss", 0.42, "minimum")
n("t0_n3", "tb0", "s2", "vss", 0.42, "minimum")
p("t1_p1", "t1x", "s1", "vdd", 0.84, "two in series, static")
p("t1_p2", "tb1", "s2", "t1x", 0.84, "two in series, static")
n("t1_n1", "tb1", "s1", "vss", 0.42, "minimum")
n("t1_n2", "tb1", "s2", "vss", 0.42, "minimum")
p("t2_p1", "t2x", "s1", "vdd", 0.84, "two in series, static")
p("t2_p2", "t2x", "s0", "vdd", 0.84, "two in series, static")
p("t2_p3", "tb2", "s2", "t2x", 0.84, "two in series, static")
n("t2_n1", "tb2", "s1", "t2y", 0.42, "two in series, static")
n("t2_n2", "t2y", "s0", "vss", 0.42, "two in series, static")
n("t2_n3", "tb2", "s2", "vss", 0.42, "minimum")
inv("t3", "tb3", "s2", 0.84, 0.42, "static")
p("t4_p1", "tb4", "s1", "t4x", 0.84, "two in series, static")
p("t4_p2", "t4x", "s0", "vdd", 0.84, "two in series, static")
p("t4_p3", "tb4", "s2", "vdd", 0.42, "minimum")
n("t4_n1", "tb4", "s1", "t4y", 0.42, "two in series, static")
n("t4_n2", "tb4", "s0", "t4y", 0.42, "two in series, static")
n("t4_n3", "t4y", "s2", "vss", 0.42, "two in series, static")
p("t5_p1", "tb5", "s2", "vdd", 0.42, "minimum")
p("t5_p2", "tb5", "s1", "vdd", 0.42, "minimum")
n("t5_n1", "tb5", "s2", "t5x", 0.42, "two in series, static")
n("t5_n2", "t5x", "s1", "vss", 0.42, "two in series, static")

head("swallow register, r_k = tb_k on load, otherwise r_k+1, shifting in ones")
for k in range(5):
    d, g = f"d{k}", f"g{k}"
    p(f"m{k}_p1", f"{g}x", "load", "vdd", 0.84, "two in series, one pclk cycle")
    p(f"m{k}_p2", f"{g}x", f"tb{k}", "vdd", 0.84, "two in series, one pclk cycle")
    p(f"m{k}_p3", d, "loadb", f"{g}x", 0.84, "two in series, one pclk cycle")
    p(f"m{k}_p4", d, f"r{k+1}", f"{g}x", 0.84, "two in series, one pclk cycle")
    n(f"m{k}_n1", d, "load", f"{g}y", 0.42, "two in series, minimum")
    n(f"m{k}_n2", f"{g}y", f"tb{k}", "vss", 0.42, "two in series, minimum")
    n(f"m{k}_n3", d, "loadb", f"{g}z", 0.42, "two in series, minimum")
    n(f"m{k}_n4", f"{g}z", f"r{k+1}", "vss", 0.42, "two in series, minimum")
p("m5_p1", "m5x", "loadb", "vdd", 0.84, "two in series, one pclk cycle")
p("m5_p2", "d5", "tb5", "m5x", 0.84, "two in series, one pclk cycle")
n("m5_n1", "d5", "loadb", "vss", 0.42, "minimum")
n("m5_n2", "d5", "tb5", "vss", 0.42, "minimum")
for k in range(6):
    tspc(f"fr{k}", f"d{k}", f"r{k}", "high")

head("modulus control, high for the first S prescaler cycles")
inv("mc", "mc", "r0", 1.68, 0.84, "wire and prescaler inverter, well inside two clk cycles")
lines.append("cwire_mc mc vss 10f ; estimated wire load")

head("armed after the first w rise, so div skips the release boundary")
p("ar_p1", "ya", "w", "vdd", 0.42, "minimum, precharge")
n("ar_n1", "ya", "rsti", "vss", 0.42, "minimum, reset only")
p("ar_p2", "armedb", "ya", "vdd", 0.42, "minimum, reset only")
n("ar_n2", "armedb", "w", "arx", 0.42, "minimum, changes while div is low")
n("ar_n3", "arx", "ya", "vss", 0.42, "minimum, changes while div is low")

head("div rises when w falls")
p("dv_p1", "dvx", "armedb", "vdd", 1.68, "two in series, sets the div edge")
p("dv_p2", "dn", "w", "dvx", 1.68, "two in series, sets the div edge")
n("dv_n1", "dn", "w", "vss", 0.42, "minimum, falling edge not timed")
n("dv_n2", "dn", "armedb", "vss", 0.42, "minimum")
inv("dv_b", "divb", "dn", 1.26, 0.63, "taper to the output")
inv("dv_o", "div", "divb", 3.0, 1.5, "pfd and logic inputs and wire, 30 fF")
lines.append("cwire_div div vss 10f ; estimated wire load")

text = """* Program (P = 6) and swallow counters, generated by circuits/divctl.py
.subckt divctl vdd vss pclk s0 s1 s2 rst mc div

* A TSPC output dips when it holds a 1 across a clock edge. The counter nodes are
* read a cycle later, so that does no harm there, but w sets the div edge and is
* therefore a static master-slave flip-flop.
* The prescaler holds pclk low in reset, so every TSPC output floats and a single
* device sets it. The counter starts in its last state with a load pending, and
* the swallow register holds ones (mc low).
"""
text += "\n".join(lines) + "\n.ends\n"
(Path(__file__).resolve().parent / "divctl.spice").write_text(text)
print(sum(1 for l in lines if "sky130_fd_pr" in l), "transistors")

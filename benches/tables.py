"""Device sizing tables at tt: gm/ID, ID/W and gm/gds against Vgs, and inverter delay against load."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LIBRARY = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"

# Lengths in um; pfet_01v8_lvt is binned from 0.35 um up.
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 2.0
VDS = 0.9
STEP_VDS = 0.02
LOADS_FF = [2, 5, 10, 20, 50, 100]
INVERTER = (0.42, 0.84)  # Wn, Wp at L = 0.15


def name(kind, length, copy=""):
    return f"{kind}_l{int(round(length * 1000))}{copy}"


def junctions(width):
    return f"ad={width * 0.29:.3f} as={width * 0.29:.3f} pd={2 * width + 0.58:.3f} ps={2 * width + 0.58:.3f}"


def device_lines():
    lines = []
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            for copy, step in (("", 0.0), ("b", STEP_VDS)):
                tag = name(device, length, copy)
                if polarity == "n":
                    lines.append(f"vd_{tag} dn{'b' if step else ''} d_{tag} 0")
                    lines.append(f"x_{tag} d_{tag} gn 0 0 sky130_fd_pr__{device} "
                                 f"w={WIDTH} l={length} {junctions(WIDTH)}")
                else:
                    lines.append(f"vd_{tag} d_{tag} dp{'b' if step else ''} 0")
                    lines.append(f"x_{tag} d_{tag} gp sp sp sky130_fd_pr__{device} "
                                 f"w={WIDTH} l={length} {junctions(WIDTH)}")
    return lines


def inverter_lines():
    wn, wp = INVERTER
    lines = ["vin in 0 pulse(0 1.8 100p 50p 50p 1.95n 4n)"]
    for load in LOADS_FF:
        for stage, (node_in, node_out) in enumerate([("in", f"a{load}"), (f"a{load}", f"y{load}")]):
            lines.append(f"xn{stage}_{load} {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 "
                         f"w={wn} l=0.15 {junctions(wn)}")
            lines.append(f"xp{stage}_{load} {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 "
                         f"w={wp} l=0.15 {junctions(wp)}")
        lines.append(f"cl_{load} y{load} 0 {load}f")
    return lines


def write_deck(outdir):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tags = [name(device, length, copy) for device, (_, lengths) in DEVICES.items()
            for length in lengths for copy in ("", "b")]
    measures = []
    for load in LOADS_FF:
        measures += [
            f"meas tran fall_{load} trig v(a{load}) val=0.9 rise=1 targ v(y{load}) val=0.9 fall=1",
            f"meas tran rise_{load} trig v(a{load}) val=0.9 fall=1 targ v(y{load}) val=0.9 rise=1",
            f"meas tran tf_{load} trig v(y{load}) val=1.44 fall=1 targ v(y{load}) val=0.36 fall=1",
            f"meas tran tr_{load} trig v(y{load}) val=0.36 rise=1 targ v(y{load}) val=1.44 rise=1",
        ]
    echoes = [f'echo "delay {load} $&fall_{load} $&rise_{load} $&tf_{load} $&tr_{load}" >> delay.txt'
              for load in LOADS_FF]
    body = [
        "* device and inverter tables",
        f".lib {LIBRARY.format(root=root)} tt",
        ".temp 27",
        "vg gn 0 0",
        "vdd vdd 0 1.8",
        "vsp sp 0 1.8",
        "egp gp sp gn 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdnb dnb 0 {VDS + STEP_VDS}",
        f"vdp dp 0 {1.8 - VDS}",
        f"vdpb dpb 0 {1.8 - VDS - STEP_VDS}",
        *device_lines(),
        *inverter_lines(),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vg 0 1.8 0.01",
        "wrdata devices.txt " + " ".join(f"i(vd_{tag})" for tag in tags),
        "tran 2p 4.2n",
        "shell rm -f delay.txt",
        *measures,
        *echoes,
        ".endc",
        ".end",
        "",
    ]
    deck = outdir / "tables.sp"
    deck.write_text("\n".join(body))
    return deck, tags


def device_tables(outdir, tags):
    path = outdir / "devices.txt"
    if not path.is_file():
        sys.exit(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(tags) + 1:
        sys.exit(f"{path} has {data.shape[1]} columns, expected {len(tags) + 1}")
    vgs = data[:, 0]
    column = {tag: data[:, index + 1] for index, tag in enumerate(tags)}
    summary = []
    for device, (_, lengths) in DEVICES.items():
        rows = []
        for length in lengths:
            current = column[name(device, length)]
            stepped = column[name(device, length, "b")]
            gm = np.gradient(current, vgs)
            gds = (stepped - current) / STEP_VDS
            with np.errstate(divide="ignore", invalid="ignore"):
                gm_id = np.where(current > 1e-12, gm / current, np.nan)
                gm_gds = np.where(gds > 0, gm / gds, np.nan)
            for point in range(len(vgs)):
                rows.append((length, vgs[point], current[point] / WIDTH * 1e6,
                             gm_id[point], gm_gds[point]))
            summary.append((device, length, vgs, current / WIDTH, gm_id, gm_gds))
        target = outdir / f"{device}.csv"
        with target.open("w") as handle:
            handle.write("l_um,vgs_v,id_per_w_ua_per_um,gm_id_per_v,gm_gds\n")
            for row in rows:
                handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return summary


def delay_table(outdir):
    path = outdir / "delay.txt"
    if not path.is_file():
        sys.exit(f"{path} was not written")
    rows = []
    for line in path.read_text().split("\n"):
        parts = line.split()
        if len(parts) != 6 or parts[0] != "delay":
            continue
        values = [float(part) for part in parts[1:]]
        if not all(np.isfinite(values)) or min(values[1:]) <= 0:
            sys.exit(f"inverter delay measure failed: {line}")
        rows.append(values)
    if len(rows) != len(LOADS_FF):
        sys.exit(f"{path} holds {len(rows)} loads, expected {len(LOADS_FF)}")
    with (outdir / "inverter_delay.csv").open("w") as handle:
        handle.write(f"# inverter wn={INVERTER[0]} wp={INVERTER[1]} l=0.15, tt, 1.8 V, 27 C\n")
        handle.write("load_ff,tphl_ps,tplh_ps,fall_ps,rise_ps\n")
        for load, fall, rise, tf, tr in rows:
            handle.write(f"{load:g},{fall * 1e12:.2f},{rise * 1e12:.2f},{tf * 1e12:.2f},{tr * 1e12:.2f}\n")
    return rows


def print_summary(summary, delays):
    for device, length, vgs, density, gm_id, gm_gds in summary:
        points = []
        for target in (0.1e-6, 1e-6, 10e-6):
            above = np.nonzero(density >= target)[0]
            if len(above) == 0:
                continue
            index = above[0]
            points.append(f"{target * 1e6:g} uA/um: gm/ID {gm_id[index]:.1f}, "
                          f"gm/gds {gm_gds[index]:.0f}, Vgs {vgs[index]:.2f}")
        print(f"{device} L={length}: " + "; ".join(points))
    for load, fall, rise, _, _ in delays:
        print(f"inverter {load:g} fF: tphl {fall * 1e12:.1f} ps, tplh {rise * 1e12:.1f} ps")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tables.py OUTDIR")
    outdir = Path(sys.argv[1]).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    deck, tags = write_deck(outdir)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=outdir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (outdir / "tables.log").write_text(result.stdout)
    if result.returncode != 0:
        sys.exit(f"ngspice exited with {result.returncode}, see {outdir / 'tables.log'}")
    summary = device_tables(outdir, tags)
    delays = delay_table(outdir)
    print_summary(summary, delays)


if __name__ == "__main__":
    main()

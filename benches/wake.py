"""Pump standby and wake: how soon the replica midpoint and steer return to vref, for design work."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from impelo.closedloop import FIXTURE, PERIOD, REF_DELAY, level, steps
from impelo.spice import CIRCUITS, kit_header

ROOT = Path(__file__).resolve().parent.parent

# process, resistor and capacitor corner, supply, temperature
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
}
VCTRL = 0.9
BLOCKS = ("bias.spice", "cp_core.spice", "cp_amp.spice", "cp_amp_a.spice", "cp_scf.spice", "cp.spice", "lpf.spice")
AWAKE = 1e-6
AFTER = 1e-6
TOLERANCE = 5e-3
# The clamp wait the plan gives relock after standby
CLAMP_WAIT = 0.2e-6
VECTORS = ("xcp.rep", "vref", "xcp.steer", "xcp.vbn", "vctrl")


def deck(corner, standby, vctrl):
    """bias, cp and the filter, up and dn idle, into standby at AWAKE and out after standby."""
    vdd = CORNERS[corner][3]
    wake = AWAKE + standby
    stop = wake + AFTER
    # The reference stops in standby, where the phase clocks ignore it, so a long standby costs little.
    edges = []
    for first, last in ((REF_DELAY, AWAKE), (wake, stop)):
        for start in np.arange(first, last, PERIOD):
            edges += [(start, 0), (start + 100e-12, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + 100e-12, 0)]
    ref = ("vref_src ref_src vss pwl(0 0 " + " ".join(f"{t:.5e} {v:g}" for t, v in edges) + ")\n"
           "xref_driver ref_src ref vdd vss bench_driver\n")
    lines = [f"* pump wake, {corner}", kit_header(*CORNERS[corner])]
    lines += [f".include {CIRCUITS / name}" for name in BLOCKS]
    lines += [FIXTURE, f"vdd vdd 0 {vdd}", "vss vss 0 0", ref,
              steps("stby", [AWAKE, wake], [0, 1, 0], vdd), level("preset", 0, vdd),
              level("up", 0, vdd), level("upb", 1, vdd), level("dn", 0, vdd), level("dnb", 1, vdd),
              level("icp0", 1, vdd), level("icp1", 0, vdd),
              "xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias",
              "xivco_load ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1",
              "xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1_top vref cp",
              "xlpf vctrl c1_top vss lpf",
              f".ic v(vctrl)={vctrl} v(c1_top)={vctrl} v(vref)={vctrl}",
              ".options method=trap reltol=1e-4",
              ".control", "set num_threads=1", "option klu",
              f"tran 1n {stop:.4e} 0 10n",
              "wrdata wake.dat " + " ".join(f"v({name})" for name in VECTORS),
              ".endc", ".end", ""]
    return "\n".join(lines), wake


def settled(time, error, start, tolerance):
    """Time after start from which |error| stays within tolerance, or None."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(error) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return None
    return float(time[last + 1] - start)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--standby", type=float, default=2.0, help="us")
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    parser.add_argument("--out", default="build/wake")
    args = parser.parse_args()
    folder = ROOT / args.out / f"{args.corner}_{args.standby:g}us"
    folder.mkdir(parents=True, exist_ok=True)
    text, wake = deck(args.corner, args.standby * 1e-6, args.vctrl)
    path = folder / "wake.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "wake.log").write_text(result.stdout)
    data_path = folder / "wake.dat"
    if result.returncode != 0 or not data_path.is_file():
        sys.exit(f"wake run failed, see {folder / 'wake.log'}")
    data = np.loadtxt(data_path)
    time = data[:, 0]
    rep, vref, steer, vbn = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    before = time < AWAKE
    running_vbn = float(np.interp(AWAKE - 10e-9, time, vbn))
    print(f"{args.corner} standby {args.standby:g} us vctrl {args.vctrl:.2f}")
    print(f"vbn running {running_vbn:.4f} V, at wake {np.interp(wake, time, vbn):.4f} V")
    for name, wave in (("replica", rep), ("steer", steer)):
        error = wave - vref
        span = settled(time, error, wake, TOLERANCE)
        text = "never" if span is None else f"{span * 1e6:.3f} us"
        print(f"{name} within {TOLERANCE * 1e3:.0f} mV of vref {text} after wake "
              f"(before standby {np.max(np.abs(error[before & (time > AWAKE / 2)])) * 1e3:.2f} mV)")
        if span is None or span > CLAMP_WAIT:
            print(f"{name} misses the {CLAMP_WAIT * 1e6:.1f} us clamp wait")


if __name__ == "__main__":
    main()

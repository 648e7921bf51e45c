"""Open-loop charge bench: the pump's net charge a period against the ref to div offset, for design work."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from impelo.closedloop import F_REF, FIXTURE, PERIOD, REF_DELAY, level, reference
from impelo.spice import CIRCUITS, kit_header

ROOT = Path(__file__).resolve().parent.parent

# process, resistor and capacitor corner, supply, temperature
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
}
# vctrl where the loop bench's settling run locks at N = 17
VCTRL = {"tt": 0.97, "ss_hot": 1.14, "ff_cold": 0.99}
BLOCKS = ("bias.spice", "pfd.spice", "cp_core.spice", "cp_amp.spice", "cp_amp_a.spice", "cp_scf.spice", "cp.spice", "lpf.spice")
OFFSETS = (-50e-12, 0.0)
# Periods before the charge is read, for the replica loop and vref to settle
SETTLE = 4
PERIODS = 4
MAXIMUM_STEP = 50e-12


def deck(corner, vctrl, offsets, circuits=CIRCUITS):
    """bias, pfd, cp and the filter with ref and div at 50 MHz, div moved by each offset in turn."""
    vdd = CORNERS[corner][3]
    start, stop = SETTLE * PERIOD + REF_DELAY - 2e-9, (SETTLE + PERIODS) * PERIOD + REF_DELAY - 2e-9
    lines = [f"* pump charge, {corner}", kit_header(*CORNERS[corner])]
    lines += [f".include {circuits / name}" for name in BLOCKS]
    lines += [FIXTURE, f"vdd vdd 0 {vdd}", "vss vss 0 0", reference(vdd),
              f".param offset={offsets[0]:.4e}",
              f"vdiv_src div_src vss pulse(0 {vdd} {{{REF_DELAY:.4e} + offset}} 100p 100p "
              f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
              "xdiv_driver div_src div vdd vss bench_driver",
              level("stby", 0, vdd), level("preset", 0, vdd), level("pfd_en", 1, vdd),
              level("icp0", 1, vdd), level("icp1", 0, vdd),
              "xbias vdd vss icp_ref iamp_ref ivco_ref vmid bias",
              "xivco_load ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1",
              "xpfd vdd vss ref div pfd_en up upb dn dnb lock_ok pfd",
              "xcp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 pump c1_top vref cp",
              "vcharge pump vctrl 0",
              "xlpf vctrl c1_top vss lpf",
              f".ic v(vctrl)={vctrl} v(c1_top)={vctrl} v(vref)={vctrl} v(pump)={vctrl}",
              ".options method=trap reltol=1e-4",
              ".control", "set num_threads=1", "option klu"]
    for k, offset in enumerate(offsets):
        lines += [f"alterparam offset={offset:.4e}", "reset",
                  f"tran 10p {stop:.4e} 0 {MAXIMUM_STEP:.3e}",
                  f"meas tran charge{k} integ i(vcharge) from={start:.4e} to={stop:.4e}",
                  f"meas tran drift{k} pp v(vctrl) from={start:.4e} to={stop:.4e}",
                  f"meas tran steer{k} avg v(xcp.steer) from={start:.4e} to={stop:.4e}",
                  f"meas tran control{k} avg v(vctrl) from={start:.4e} to={stop:.4e}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--offsets", type=float, nargs="+", help="ps, div after ref")
    parser.add_argument("--circuits", type=Path, default=CIRCUITS, help="folder of trial netlists")
    parser.add_argument("--out", default="build/charge")
    args = parser.parse_args()
    vctrl = args.vctrl if args.vctrl is not None else VCTRL[args.corner]
    offsets = [value * 1e-12 for value in args.offsets] if args.offsets else list(OFFSETS)
    folder = ROOT / args.out / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge.sp"
    path.write_text(deck(args.corner, vctrl, offsets, args.circuits.resolve()))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "charge.log").write_text(result.stdout)
    def measured(name):
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
        if result.returncode != 0 or not found:
            sys.exit(f"charge run failed, see {folder / 'charge.log'}")
        return float(found[-1])

    # into the filter, a period
    charges = [measured(f"charge{k}") / PERIODS for k in range(len(offsets))]
    for k, (offset, charge) in enumerate(zip(offsets, charges)):
        steer = measured(f"steer{k}") - measured(f"control{k}")
        print(f"{args.corner} vctrl {vctrl:.3f} offset {offset * 1e12:+.1f} ps charge {charge * 1e15:+.3f} fC "
              f"steer less vctrl {steer * 1e3:+.2f} mV")
    if len(offsets) > 1:
        slope, intercept = np.polyfit(offsets, charges, 1)
        print(f"{args.corner} slope {slope * 1e6:.1f} uA balance {-intercept / slope * 1e12:+.1f} ps")


if __name__ == "__main__":
    main()

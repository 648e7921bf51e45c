"""Bias block start-up, output currents, mid-rail level and its recovery, at every corner."""

import math
import re
import subprocess
import sys
from pathlib import Path

from impelo.spice import kit_header

ROOT = Path(__file__).resolve().parent.parent

# The crossings reuse a corner's models at the other end of the ranges, and the
# supply points show that Icp R does not follow the supply.
# process, resistor and capacitor corner, supply, temperature
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", 1.71, 125),
    "tt_low_supply": ("tt", "nom", "nom", 1.71, 27),
    "tt_high_supply": ("tt", "nom", "nom", 1.89, 27),
}
FILTER_RESISTOR = "w=1.41 l=42.2"
STEP = 0.43

BODY = """
vsupply vdd 0 pwl(0 0 1u {{vdd}})
vload vload 0 {{vdd}}
xbias vdd 0 icp iamp ivco vmid bias

* current outputs into diode-connected PMOS loads
vicp icp icp_d 0
xicp_load icp_d icp_d vload vload sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
viamp iamp iamp_d 0
xiamp_load iamp_d iamp_d vload vload sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vivco ivco ivco_d 0
xivco_load ivco_d ivco_d vload vload sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* filter and hold capacitor on vmid, filter stepped by its far plate
rgate vmid filter 2k
cfilter filter plate 26p
vplate plate 0 pwl(0 0 4u 0 4.05u {step} 7u {step} 7.05u 0)
chold vmid 0 400f
iprobe 0 vmid pwl(0 0 10.5u 0 10.52u 20u 11.5u 20u 11.52u -20u)

* a lone filter resistor at this corner
vfilter rf 0 1
xfilter rf 0 0 sky130_fd_pr__res_high_po {filter}

.control
set num_threads=1
tran 2n 12.5u
meas tran icp_ua find i(vicp) at=3.9u
meas tran iamp_ua find i(viamp) at=3.9u
meas tran ivco_ua find i(vivco) at=3.9u
meas tran vmid_v find v(vmid) at=3.9u
meas tran vicp_d find v(icp_d) at=3.9u
meas tran viamp_d find v(iamp_d) at=3.9u
meas tran supply_ua avg i(vsupply) from=3.5u to=3.9u
let start_level = 0.9 * icp_ua
meas tran start_us when i(vicp)=$&start_level fall=1
meas tran peak_up max v(vmid) from=4u to=7u
meas tran peak_down min v(vmid) from=7u to=10u
meas tran final_up find v(vmid) at=6.95u
meas tran final_down find v(vmid) at=9.95u
let error_up = abs(v(vmid) - vmid_v)
let error_down = abs(v(vmid) - vmid_v)
meas tran settle_up when error_up=10m fall=last from=4.05u to=7u
meas tran settle_down when error_down=10m fall=last from=7.05u to=10u
meas tran vst find v(xbias.st) at=3.9u
meas tran vnb find v(xbias.nb) at=3.9u
meas tran vva find v(xbias.va) at=3.9u
meas tran vreplica find v(xbias.replica) at=3.9u
meas tran vbsn find v(xbias.bsn) at=3.9u
meas tran rfilter find i(vfilter) at=3.9u
meas tran v0 find v(vmid) at=10.45u
meas tran v1 find v(vmid) at=11.45u
meas tran v2 find v(vmid) at=12.45u
let rout_sink = (v1 - v0) / 20u
let rout_source = (v0 - v2) / 20u
echo "rout_sink_ohm = $&rout_sink"
echo "rout_source_ohm = $&rout_source"
.endc
"""


HEADROOM = """
vsupply vdd 0 {{vdd}}
xbias vdd 0 icp iamp ivco vmid bias
vicp icp 0 1.2
viamp iamp 0 1.2
vivco ivco 0 1.2
.control
set num_threads=1
dc vicp 0.1 1.4 0.01
meas dc icp_low find i(vicp) at=0.3
meas dc icp_high find i(vicp) at=1.2
dc viamp 0.1 1.4 0.01
meas dc iamp_low find i(viamp) at=0.3
meas dc iamp_high find i(viamp) at=1.2
dc vivco 0.1 1.4 0.01
meas dc ivco_low find i(vivco) at=0.3
meas dc ivco_high find i(vivco) at=1.2
.endc
"""


# A 10 us ramp with the bandgap op-amp's input offset set either way. The pump
# reference must reach its value by 1.5 us after the ramp for any offset the
# pair's mismatch can give.
OFFSETS = (-2e-3, 2e-3)
START = """
vsupply vdd 0 pwl(0 0 10u {{vdd}})
xbias vdd 0 icp iamp ivco vmid bias
vicp icp icp_d 0
xicp_load icp_d icp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiamp_load iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xivco_load ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.control
set num_threads=1
option klu
tran 5n 20u 0 5n
meas tran icp_release find i(vicp) at=11.5u
meas tran icp_end avg i(vicp) from=19u to=20u
.endc
"""


def with_offset(rundir, offset):
    """bias.spice with a source in series with the bandgap op-amp's vb input."""
    text = (ROOT / "circuits" / "bias.spice").read_text()
    instance = "xbg_inn bo2 vb bt "
    if text.count(instance) != 1 or text.count("\n.ends") != 1:
        sys.exit("bias.spice no longer has one bandgap input xbg_inn on vb")
    text = text.replace(instance, "xbg_inn bo2 vb_offset bt ")
    text = text.replace("\n.ends", f"\nvbg_offset vb_offset vb {offset}\n.ends")
    path = rundir / f"bias_offset_{offset * 1e3:+.0f}mv.spice"
    path.write_text(text)
    return path


def header_for(corner, rundir):
    path = rundir / f"header_{corner}.spice"
    path.write_text(kit_header(*CORNERS[corner]))
    return path


def simulate(corner, rundir, header, body, suffix, names, circuit=ROOT / "circuits" / "bias.spice"):
    deck = "\n".join([
        f"* bias bench at {corner}",
        f".include {header}",
        f".include {circuit}",
        body, ".end", "",
    ])
    path = rundir / f"bias_{suffix}_{corner}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=rundir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"ngspice failed at {corner}, see {path.with_suffix('.log')}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        values[name] = float(found[-1]) if found else float("nan")
    return values


def run(corner, rundir):
    header = header_for(corner, rundir)
    values = simulate(corner, rundir, header, HEADROOM.replace("{{vdd}}", "{vdd}"), "headroom",
                      [f"{output}_{end}" for output in ("icp", "iamp", "ivco")
                       for end in ("low", "high")])
    names = ["icp_ua", "iamp_ua", "ivco_ua", "vmid_v", "vicp_d", "viamp_d", "supply_ua",
             "start_us", "peak_up", "peak_down", "final_up", "final_down", "settle_up",
             "settle_down", "vst", "vnb", "vva", "vreplica", "vbsn", "rfilter", "rout_sink_ohm", "rout_source_ohm"]
    body = (BODY.replace("{{vdd}}", "{vdd}").replace("{step}", str(STEP))
            .replace("{filter}", FILTER_RESISTOR))
    values.update(simulate(corner, rundir, header, body, "transient", names))
    for offset in OFFSETS:
        found = simulate(corner, rundir, header, START.replace("{{vdd}}", "{vdd}"),
                         f"offset_{offset * 1e3:+.0f}mv", ["icp_release", "icp_end"],
                         with_offset(rundir, offset))
        if not all(math.isfinite(value) for value in found.values()):
            sys.exit(f"the start-up run at {corner} with {offset * 1e3:+.0f} mV has no icp_ref reading")
        values[f"start_error_{offset * 1e3:+.0f}mv"] = found["icp_release"] / found["icp_end"] - 1
    return values


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: bias_bench.py RUNDIR [CORNER ...]")
    rundir = Path(sys.argv[1]).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    corners = sys.argv[2:] or list(CORNERS)
    for corner in corners:
        v = run(corner, rundir)
        rfilter = -1 / v["rfilter"]
        product = -v["icp_ua"] * rfilter
        vdd = CORNERS[corner][3]
        print(f"{corner}: icp {-v['icp_ua'] * 1e6:.2f} uA (at {v['vicp_d']:.2f} V), "
              f"iamp {-v['iamp_ua'] * 1e6:.2f} uA (at {v['viamp_d']:.2f} V), "
              f"ivco {-v['ivco_ua'] * 1e6:.2f} uA, vmid {v['vmid_v']:.4f} V, "
              f"icp x Rfilter {product:.4f} V (Rfilter {rfilter / 1e3:.2f} k), "
              f"power {-v['supply_ua'] * vdd * 1e3:.3f} mW, start {v['start_us'] * 1e6:.2f} us, "
              f"step up peak {v['peak_up']:.3f} settle {(v['settle_up'] - 4.0e-6) * 1e9:.0f} ns, "
              f"step down min {v['peak_down']:.3f} settle {(v['settle_down'] - 7.0e-6) * 1e9:.0f} ns, "
              f"rout sink {v['rout_sink_ohm']:.1f} source {v['rout_source_ohm']:.1f} ohm, "
              f"kick Vgs {v['vst'] - v['vnb']:.2f} V, "
              f"bandgap kick Vsg {vdd - v['vbsn']:.3f} V with va {(v['vva'] - v['vreplica']) * 1e3:.0f} mV over the replica, "
              f"current at 0.3 V over 1.2 V: icp {v['icp_low'] / v['icp_high']:.3f} "
              f"iamp {v['iamp_low'] / v['iamp_high']:.3f} ivco {v['ivco_low'] / v['ivco_high']:.3f}, "
              "icp 1.5 us after a 10 us ramp against 9 us later, op-amp offset "
              + " ".join(f"{offset * 1e3:+.0f} mV {v[f'start_error_{offset * 1e3:+.0f}mv'] * 100:+.2f}%"
                         for offset in OFFSETS), flush=True)


if __name__ == "__main__":
    main()

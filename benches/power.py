"""Transistor loop at N = 18 started in lock, power of each block over ten reference cycles."""

import re

from impelo import edges
from impelo.closedloop import (FIXTURE, F_REF, PERIOD, REF_DELAY, bits, level, preset_point, reference,
                               split_supplies, steps)
from impelo.spice import bench, CIRCUITS, BenchError, Corner, deck, figure, run, table

DIVIDE = 18
ICP_CODE = 1
RELEASE_CYCLE = 2
SETTLE_CYCLES = 4
MEASURED_CYCLES = 10


def main():
    corner = Corner.from_env()
    vdd = corner.vdd

    curve = preset_point(corner, DIVIDE * F_REF, level_only=True)
    vctrl_start = curve.vctrl_for(DIVIDE * F_REF)
    figure("band", curve.band, 0)
    figure("vctrl_preset_v", vctrl_start)

    metered, blocks = split_supplies((CIRCUITS / "pll.spice").read_text())
    (corner.workdir / "pll_metered.spice").write_text(metered)

    ref_edge = REF_DELAY + 50e-12
    release = ref_edge + RELEASE_CYCLE * PERIOD + 0.2e-9
    start = ref_edge + (RELEASE_CYCLE + SETTLE_CYCLES) * PERIOD
    stop = start + MEASURED_CYCLES * PERIOD
    meters = "".join(f"vmeter_{name} vdd vdd_{name} 0\n" for name in blocks)
    supplies = " ".join(f"vdd_{name}" for name in blocks)
    body = FIXTURE + f"""
.include {corner.workdir / "pll_metered.spice"}
vdd vdd 0 {vdd}
vss vss 0 0
{meters}{reference(vdd)}{steps("stby", [2e-9], [1, 0], vdd)}
{steps("pfd_en", [release], [0, 1], vdd)}
{steps("div_rst", [release], [1, 0], vdd)}
{level("preset", 0, vdd)}
"""
    for bit, value in enumerate(bits(DIVIDE - 12, 3)):
        body += level(f"s{bit}", value, vdd)
    for bit, value in enumerate(bits(curve.band, 3)):
        body += level(f"band{bit}", value, vdd)
    for bit, value in enumerate(bits(ICP_CODE, 2)):
        body += level(f"icp{bit}", value, vdd)
    currents = " ".join(f"i(vmeter_{name})" for name in blocks)
    body += f"""
xpll {supplies} vss ref clk_adc div lock_ok s0 s1 s2 band0 band1 band2 icp0 icp1 stby pfd_en preset div_rst pll_metered
xadc clk_adc vss bench_adc_load
.ic v(xpll.vctrl)={vctrl_start:.4f} v(xpll.c1_top)={vctrl_start:.4f} v(xpll.vref)={vctrl_start:.4f}
.save v(xpll.vco_out) {currents}
* At tt reltol 1e-3 gives 2.710 mW, where 1e-4 gave 2.707 mW in the first loop's CI run.
.options method=trap reltol=1e-3
.control
set num_threads=1
option klu
* A 50 ps step moves the total by 0.01 mW against 25 ps at tt and saves a quarter
* of this run's Newton iterations. At ff_cold it costs a fifth more, but the
* power row runs at tt alone (doc/failures/bench-cost.md).
tran 10p {stop:.4e} 0 50p
"""
    for name in blocks:
        body += f"meas tran current_{name} avg i(vmeter_{name}) from={start:.4e} to={stop:.4e}\n"
    body += "wrdata power.dat v(xpll.vco_out)\n.endc\n"
    log = run(corner, "power", deck(corner, "loop power at N = 18", body, above=["cp.spice"]))

    powers = {}
    for name in blocks:
        found = re.findall(rf"^current_{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise BenchError(f"no supply current for {name}")
        powers[name[1:]] = float(found[-1]) * vdd * 1e3
    data = table(corner.workdir / "power.dat", 2)
    rising = edges.crossings(data[:, 0], data[:, 1], vdd / 2)
    rising = rising[(rising >= start) & (rising <= stop)]
    figure("vco_mhz", (rising.size - 1) / (rising[-1] - rising[0]) / 1e6, 1)

    total = sum(powers.values())
    figure("total_mw", total)
    for name, value in powers.items():
        figure(f"{name}_mw", value)


if __name__ == "__main__":
    bench(main, "power")

"""Ring drift bench: the ring's frequency from 0.5 to 3 us after a wake, in band 0 and the loop's band at N = 16."""

from benches.ring import fixture, landed
from impelo.closedloop import F_REF, MID_RAIL, preset_point
from impelo.spice import bench, BenchError, Corner, deck, figure, run_together, table
from impelo.tuning import TuningError, drift_ppm

DIVIDE = 16
WAKE = 20e-9
EARLY = 0.5e-6
LATE = 3e-6
WINDOW = 0.1e-6
# The time step is held at its limit, trtol 100 keeping the truncation check
# from shortening it, so every cycle is stepped alike. The step then reads the
# frequency about 0.3% low at 30 steps a cycle, the same in both windows, and
# drift_ppm fits a line through each window's edges. In runs of band 3 at tt,
# 30 steps held so read -1.2 ppm as 50 steps did, where 30 steps with the
# truncation check wandered by 100 ppm from window to window and 20 held
# steps by 5 ppm.
STEPS_PER_CYCLE = 30
TRTOL = 100
# The time step is set from the band's measured frequency with this margin,
# because the ring runs a little faster just after the wake.
STEP_MARGIN = 1.05
RELTOL = 1e-3
# The run stops this long after the late window closes.
TAIL = 2e-9


def wake_deck(corner, netlist, band, vctrl, frequency):
    """One band held at one control level, woken from standby at WAKE."""
    vdd = corner.vdd
    step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * frequency)
    stop = WAKE + LATE + WINDOW / 2 + TAIL
    standby = (f"* standby from a logic-like source, falling at the wake\n"
               f"Vstby stby_source 0 pwl(0 {vdd} {WAKE:.4e} {vdd} {WAKE + 100e-12:.4e} 0)")
    body = fixture(corner, netlist, band, f"{vctrl:.4f}", standby) + f"""
.save v(out)
.options method=trap reltol={RELTOL:g} trtol={TRTOL}
.control
set num_threads=1
option klu
tran {step:.3g} {stop:.4e} 0 {step:.3g}
wrdata drift.dat v(out)
.endc
"""
    return deck(corner, f"ring band {band} at {vctrl:.3f} V woken from standby", body)


def main():
    corner = Corner.from_env()
    netlist = corner.netlist.read_text()
    if not landed(netlist, "vco"):
        raise BenchError("the vco cell in the netlist holds no devices")

    # Band 0 at mid-rail, where the band search starts, and the loop's preset point
    curve = preset_point(corner, DIVIDE * F_REF, level_only=True)
    points = {0: (MID_RAIL, float(curve.mid_rail[0]))}
    points.setdefault(curve.band, (curve.vctrl_for(DIVIDE * F_REF), DIVIDE * F_REF))
    figure("loop_band", curve.band, 0)

    folders = run_together(corner, [(f"band{band}", wake_deck(corner, netlist, band, vctrl, frequency))
                                    for band, (vctrl, frequency) in points.items()])
    worst = 0.0
    for folder, (band, (vctrl, _)) in zip(folders, points.items()):
        data = table(folder / "drift.dat", 2)
        try:
            ppm, early, _ = drift_ppm(data[:, 0], data[:, 1], corner.vdd / 2, WAKE, EARLY, LATE, WINDOW)
        except TuningError as error:
            raise BenchError(f"band {band} at {vctrl:.3f} V, {corner.name}: {error}") from error
        figure(f"band{band}_vctrl_v", vctrl)
        figure(f"band{band}_mhz", early / 1e6, 2)
        figure(f"band{band}_drift_ppm", ppm, 1)
        worst = max(worst, abs(ppm))
    figure("drift_ppm", worst, 1)


if __name__ == "__main__":
    bench(main, "drift")

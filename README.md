# Impelo

Impelo is a 600 to 900 MHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the sampling clock of a 10-bit converter, multiplying a 50 MHz reference by N = 12 to 18, and it is built around a Jae-Shin Lee clamped charge pump, because the converter reads any up/down imbalance of the pump as timing skew and spurs.

```
 ref ─┬─► PFD ─up/dn─► CP (clamped) ─icp─► LPF ──vctrl──► VCO ─┬─► BUF ─► clk_adc (sampling switch)
      │    ▲  └─ lock_ok    ▲ vref ◄── SCF ◄── vctrl          │
      │    └── div ◄── counters P=6, S ◄── ÷2/3 TSPC ◄────────┘
      └─► logic: sequencer, band search, lock detect, registers ─► band, s, icp, stby, pfd_en, preset, div_rst
 BIAS (beta multiplier, start-up, bandgap pump reference) ─► every analog block
```

Every analog block is hand-written SPICE on the kit's devices, one subcircuit a file in circuits/, and the loop closes on transistors in ngspice. The control logic is synthesisable SystemVerilog in rtl/, checked by the logic bench around a Python loop plant (doc/logic.md). The model bench gives the sampled loop model its parameters from short transistor runs at each corner and prints cold lock with the band search, relock after standby, phase margin, bandwidth and jitter (doc/model.md). The pump is drawn by layout/cp.py (`make layout`, doc/cp_layout.png), clean in both DRC decks but not yet matched by LVS nor extracted into the benches, and on its extraction the loop fails the static phase error row and is never flagged as locked. The logic has not been through the stock flow (see signoff/pending).

## Results

All figures come from ngspice on the schematic (the drawn pump is not extracted into the benches yet) or from the model fed by schematic runs, in the clean-clone CI run of commit a4363c0, from the bench named in each row. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, -40 °C, low R and C). The range, pump, filter, bias start-up, loop and wake rows run at -40 and 125 °C at each corner's process and supply, and the table gives the worse of the two. A cell reads not measured where the bench stopped without the figure.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | at most 600 | 341.1 | 215.5 | 551.3 | ring |
| Highest band at 1.3 V (MHz) | at least 900 | 1380.1 | 965.3 | 1994.7 | ring |
| Smallest band overlap (%) | at least 10 | 30.8 | 32.8 | 29.8 | ring |
| Ring drift from 0.5 to 3 us after a wake (ppm) | at most 100 | 1.2 | 2.7 | 0.6 | drift |
| Pump mismatch over 0.45 to 1.3 V, worst of codes 0 to 3 (%) | at most 1 | 0.061 | 0.037 | 0.086 | pump |
| Pump mismatch, worst of 20 samples at code 1 (stretch, %) | at most 3 | 2.440 |  |  | pump |
| Filter tracking, slowest fraction removed a period over Cs/(Cs+Ch) (scf_tracking) | at least 0.5 | 0.973 | 0.697 | 1.009 | pump |
| Static phase error over the range from the pump's net charge (ps, pump_phase_error) | at most 30 | 12.83 | 13.15 | 26.64 | pump_range (CI run of 122066f) |
| Op-amp A's offset, implied static phase error, worst of 20 samples (ps) | at most 19 | 7.54 |  |  | pump_range (CI run of 122066f) |
| Whole transistor loop locks (lock_typical, lock) | 1 | 1 | 1 | 1 | lock |
| Static phase error, settled (ps) | at most 30 | 8.37 | 17.20 | 4.68 | loop |
| Static phase error at tt, the share beside op-amp A's offset (ps) | at most 11 | 8.37 |  |  | loop |
| Reference spur (dBc) | at most -35 | -59.1 | -67.6 | -61.0 | loop |
| Model against runs, settling (%) | at most 20 | 11.8 | 6.6 | 15.8 | loop |
| Model against runs, overshoot (%) | at most 20 | 12.0 | 16.3 | 9.5 | loop |
| lock_ok while the PFD is in reset (V) | at most 0.18 | 0.000 | 0.000 | 0.000 | loop |
| vctrl, C1 and vref at the first band trial (mV) | at most 10 | 0.88 | 5.20 | 0.20 | preset |
| icp_ref at the earliest release from a 10 us ramp (%, bias_start) | at most 1 | 0.000 | 0.000 | 0.000 | preset |
| Op-amp B settled after a wake from standby (ns, replica_settled) | at most 200 | 105.2 | 131.9 | 83.3 | model |
| steer less vctrl at the release after 100 us of standby (mV, wake_steer) | at most 3 | 1.24 | 0.48 | 1.09 | standby |
| vref less vctrl at the release after 100 us of standby (mV, wake_vref) | at most 3 | 1.24 | 0.68 | 1.06 | standby |
| Jitter, 10 kHz to 25 MHz (ps rms) | at most 12 | 9.19 | 9.06 | 8.58 | model |
| Cold lock, worst N (us) | at most 10 | 8.02 | 8.70 | 7.60 | model |
| Relock after 100 us of standby, from the write (us) | at most 2 | 1.48 | 1.84 | 1.26 | model |
| Loop bandwidth at N = 16 (MHz) | 1.6 to 2.4 at tt | 2.332 |  |  | model |
| Phase margin, worst N and band (stretch, degrees) | at least 55 | 64.8 | 61.9 | 63.6 | model |
| Failing cases of the logic bench | 0 | 0 |  |  | logic |
| Output bits unknown after reset | 0 | 0 |  |  | logic |
| Power at N = 18, buffer and load included (mW) | at most 14 | 4.692 |  |  | power |

The lock bench is the main job. It runs the whole transistor loop at every corner from its preset band and vctrl, released as the sequencer will: pfd_en rises 0.3 ns after a reference edge and the first divided edge lags the next reference edge by 1 ns. div_rst falls at one fixed time, so the corner's divider latency and the ring's phase when it falls place that first edge, in steps of a whole oscillator period. A 130 ns pre-run of the same deck finds the edge, and the main run moves the reference and pfd_en by the difference (the reference is free in phase). The bench fails when the first error is not 1 ns within 0.2 ns. The run pauses half a period after every reference edge and checks the bench's own lock criterion on the last edge pair (20 edges in a row within 100 ps), and once it holds it runs 22 periods more and stops. The 20 edges after the flag give a tracking error, which is not yet the static phase error: `make lock-long` runs the same deck for 6 us at tt outside CI, and at commit b9272a3 it settled at -8.81 ps where the lock bench read -21.1 ps (doc/datasheet.rst). It also runs sf at 1.71 V and -40 °C with N = 18, which settled at -8.75 ps on the circuits of commit 07a6a0e, and fs at 1.89 V and 125 °C with N = 12, which settled at -0.23 ps in band 6 on the circuits of commit 122066f. doc/lock_transient.png (written by benches/lock_plot.py from the waveforms at tt of the clean-clone CI run of e62df8f) shows the tt run.

| Lock bench, CI run of a4363c0 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band and preset vctrl (V) | 3, 0.840 | 1, 0.837 | 6, 0.903 |
| Divider latency beyond 16 ring cycles (ns) | 1.278 | 2.095 | 1.533 |
| First error with div_rst alone, pre-run (ps) | 476.5 | 1267.0 | 743.7 |
| Reference shift (ps) | -523.5 | 267.0 | -256.3 |
| First error of the main run (ps) | 999.2 | 1000.5 | 999.9 |
| Lock flagged after the release (us) | 0.52 | 0.94 | 0.64 |
| Tracking error, 20 edges after the flag (ps) | -26.1 | -30.1 | -9.7 |
| CPU (s) | 850 | 1024 | 1043 |

Before the ring's bank keepers went in, the same bench at tt flagged lock at 0.90 us with a tracking error of -41.2 ps, and ss_hot did not lock within its 90 cycles (`signoff sim` runs at commit 91dbe0c, doc/failures/lock-release-corners.md). The ring used to drift by 3000 to 4100 ppm over the microseconds after every wake, because its off bank plates floated and its floor sink kicked the floor filter at the wake, and the loop tracked that drift. Every plate now has a minimum PMOS keeper from vdd, run in subthreshold from its own diode, and the floor sink is parked in a replica of pbias's diode in standby (doc/failures/vco-wake-drift.md). The drift bench wakes the ring with its bias, prescaler and buffer, holds vctrl, and compares the frequency over 100 ns windows at 0.5 and 3 us, in band 0 at mid-rail and in the loop's band at N = 16. It holds its time step at 30 steps a cycle and fits a line through each window's edges, which read the same drift as 50 adaptive steps a cycle in development runs of band 3 at tt, where 30 adaptive steps wandered by 100 ppm and 25 held steps read 5 ppm off.

The loop bench runs at every corner in the split form, for the phase error, the spur and the model rows. Its settling runs keep the PFD, the pump with its switched-capacitor filter, the loop filter and the bias as transistors, and replace the oscillator and dividers by a behavioural integrator fitted at the corner to the preset band's measured curve and to the dividers' measured latency. One run takes the 1 ns phase step and one takes N from 16 to 17, and the static phase error and the spur come from their locked tails. The sampled model in impelo/model.py runs both steps with the corner's measured Icp, R, C1, C2 and curve for the two model rows.

The model bench measures every band's curve, the pump, the filter, the dividers' latency and the held nodes' leakage at the corner, then runs the band search as the logic does, the loop from its release, relock from the standby state, the exact sampled loop gain and the jitter estimate (the ring's impulse sensitivity from charge kicks and .noise at frozen points of the cycle, with the pump, filter and reference noise shaped by the loop). doc/phase_noise_tt.png shows the estimate at tt by source. benches/phase_noise_plot.py drew it from a run of `benches/jitter_estimate.py tt` at commit 3912098, before the bank keepers, which takes the drawn filter and the nominal Icp and gives 9.41 ps.

Four rows took three or more recorded attempts each. The static phase error came inside 30 ps at every corner with matched switch drives and 1 pF on the steering node (doc/failures/pump-static-phase-error.md), and at both temperature ends of every corner once the filter's switches were low-Vt (it read +89.0 ps at ss, 1.71 V and -40 °C before). The lowest band reaches below 600 MHz at ff and 125 °C because band 7 drops part of its floor current (doc/failures/vco-range-fast-hot.md). The jitter came from 47 ps to under 10 ps by filtering the ring's floor current and quietening its bias rails (doc/failures/ring-rail-noise.md). The ring's drift after a wake took three keepers and three changes to the floor sink's parking (doc/failures/vco-wake-drift.md). The stretch phase margin now holds at every corner (61.9 degrees worst, at ss_hot, in the CI run of a4363c0), where it read 45.9 degrees at ff_cold before the keepers. Rows not met, and parts not built, stand in signoff/pending with their reasons. `make crossings` ran each block's shortest bench at the range crossings once more, outside CI, on the pump's repaired schematics at commits 158b778 and 24d84ef, whose circuits are the same, before the pump's switches were narrowed, and has not been rerun since (doc/crossings.rst), and every row held at all four crossings, the filter's tracking among them. At ss, 1.71 V and -40 C the power bench had found band 0 not monotonic, because the first oscillator window fell in the bank plates' settling after the wake (doc/failures/oscillator-window-wake.md). `make relock` ran the whole transistor relock after a long standby at commit b3dacc0 (doc/relock.rst, schematic against the model): 1.28 us at tt and 1.62 us at ss_hot, within 3.2% and 6.6% of the model from the same start.

Op-amp B and the replica run through standby, so op-amp B settles inside the clamp wait (row replica_settled). The bandgap's start-up kick holds until va passes a replica pnp, so icp_ref is within 1% at the earliest release from a 10 us ramp (row bias_start, doc/bias_start.rst). The pump bench sweeps codes 0 to 3 at both temperature ends of every corner, with both sources on vctrl at once so the forced source carries their difference, and opens one op-amp loop at a time.

Op-amp A now has a cell of its own (circuits/cp_amp_a.spice), with input pairs of four times the area and degenerated folded sources and mirror, so its offset is 1.61 mV rms over 20 seeds at tt where the shared cell gave 4.33 mV (development deck at f890659, doc/failures/pump-amp-a-offset.md). Op-amp B keeps cp_amp as it was. vref's holding and sampling capacitors went to 784 and 190 fF, about four times the input gates on vref. Op-amp A stays closed on steer through standby at a quarter of its output current, so steer and vref come back within 1.24 mV of vctrl at the release (standby bench, rows wake_steer and wake_vref), where steer was 209 mV off at ss and -40 °C before. The pump then draws 298.6 to 321.1 uA in standby (model bench), against 158 to 183 uA before (doc/failures/pump-amp-a-standby.md). Every PMOS half of the filter's switches is low-Vt, with a standard PMOS on vref that balances the leakage again, so the filter removes at least 0.697 of its capacitor ratio's share of vref's error each period (row scf_tracking), where the standard-Vt halves gave 0.111 at ss and -40 °C (doc/failures/cp_scf-switch-mid-rail-cold.md). Op-amp A keeps 83.6 degrees or more with 1 pF on steer at every code and op-amp B 57.5 degrees or more (pump bench). All of these figures are from the clean-clone CI run of a4363c0, schematic, unless the sentence names another run.

The pump_range bench reads the static phase error from the pump's net charge a period over Icp, with the PFD on in-phase edges and vref from the pump's own filter, at every 0.1 V over the range at the loop's code and at every code at 0.45, 0.875 and 1.3 V. The switches' channel charge gives a net charge a period that does not scale with Icp, so it weighs most at code 0. With the switches at their old width it read 111.95 ps at ff, 1.89 V and -40 °C (1.3 V, code 0) in the CI run of eb5a533. The switches, the replica's switches and the dummies are now 0.3 of that width, as narrow as the sources' headroom allows (doc/failures/pump-switch-charge.md), and the row reads 26.66 ps there, 12.82 ps at tt and 9.29 ps at ss, 1.71 V and 125 °C. At ss, 1.71 V and -40 °C one point (0.45 V, code 3, after the long step from 0.875 V) does not settle within its 60 periods, so that run gives no figure and the row stands in pending. Its 20 samples at tt print op-amp A's offset as the pump runs and the static phase error it implies, by a sensitivity the bench measures with the offset forced to +5, 0 and -5 mV. The worst sample implies 7.40 ps, which with the loop's own figure at tt (8.37 ps, row phase_error_typical_share, at most 11 ps) stays within the specification's 30 ps (row pump_offset_phase_error, at most 19 ps). The samples' own static phase error at 0.875 V runs from -16.67 to +28.50 ps, which no row judges (pending, mismatch_phase_error). The loop bench settles within 17.20 ps at every temperature end of every corner (ss, 1.71 V and -40 °C), where the wide switches gave 19.84 ps. These figures are from the clean-clone CI run of a4363c0, schematic, unless the sentence names another run.

### CI time

`make signoff` runs at most six benches at once, and the faults run after the spec items. The last clean-clone CI run, of commit 6504785 (the present commit differs from it only in this paragraph and in signoff/pending's ci_budget), took 86.0 minutes of wall time on 8 cores (72.8 for the spec items and 12.7 for the faults) and 507.4 bench CPU minutes, the sum of every bench run's final cpu_s line (470.6 for the benches and 36.9 for the faults' patched runs). It ended SIGNOFF OPEN with the lock check passed, 28 of 31 spec items passed and the three flow rows open as signoff/pending lists them, and the faults check caught all three faults. Every cell of the Results table read the same in it. By bench it took pump_range 149.1 CPU minutes (six runs of 937 to 1118 s and 20 samples, 44.8 minutes), the loop bench 90.2, the lock bench 78.1, the drift bench 48.3, the pump bench 33.4 with its samples, the model bench 25.2, the ring bench 15.4, the standby bench 13.6, the preset bench 10.2 and the power bench 6.7. The pump fault took 25.0, the preset fault 11.5 and the logic fault 0.4. The clean-clone run of 06de0a5 just before it, on the same circuits and benches, read every figure the same and took 70.9 minutes and 401.5 CPU minutes (the loop bench 53.0 and the lock bench 41.2), and the same pump_range deck took 111.8 CPU minutes in the run of 122066f, so a bench's CPU seconds can move by over a half from one run to the next. The run is over the 60 minutes and 300 CPU minutes (signoff/pending, ci_budget). The savings tried on every bench are in doc/failures/pump-range-bench-cost.md and doc/failures/bench-cost.md. ngspice keeps a transient's options through a resume, so a coarse approach cannot be followed by fine windows in one run, and every option that saved steps (chgtol, bypass, gear, a longer step limit) moved a figure by more than its row's margin allows.

## Use

On a fresh machine with the tools below:

```
make lock     # the whole transistor loop at typical (about 17 CPU minutes): lock figures and build/lock/lock.png
make lock-long  # the same deck for 6 us at typical and at the two far corners, for the settled phase error (about 50 CPU minutes a run, three at once)
make relock   # the whole transistor relock after a long standby at tt and ss_hot beside the model (about 25 CPU minutes)
make check    # the test command: pytest, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv on first use (numpy, matplotlib, pytest, cocotb). `make tables` writes the device tables used for sizing into build/tables, and `make crossings` runs the crossings.

The project needs these tools of the machine image: ngspice, Icarus Verilog and Yosys for the logic bench, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, each standing in signoff/pending with its reason.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, with pll.spice and cp.spice above them |
| benches/ | the command benches that signoff runs (ring, drift, pump, preset, lock, loop, power, model, logic), the crossings, the sizing tables and the development benches |
| rtl/, tb/ | the control logic, its cocotb bench and the Icarus reset test |
| impelo/ | the loop model, the loop plant, the jitter estimate and every measurement |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | datasheet, design review table, model and logic notes, crossings and failure notes |
| tests/ | pytest cases, the logic bench's parameter sets and the planted faults |

# Impelo

Impelo is a 600 to 900 MHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the sampling clock of a 10-bit converter, multiplying a 50 MHz reference by N = 12 to 18, and it is built around a Jae-Shin Lee clamped charge pump, because the converter reads any up/down imbalance of the pump as timing skew and spurs.

```
 ref ─┬─► PFD ─up/dn─► CP (clamped) ─icp─► LPF ──vctrl──► VCO ─┬─► BUF ─► clk_adc (sampling switch)
      │    ▲  └─ lock_ok    ▲ vref ◄── SCF ◄── vctrl          │
      │    └── div ◄── counters P=6, S ◄── ÷2/3 TSPC ◄────────┘
      └─► logic: sequencer, band search, lock detect, registers ─► band, s, icp, stby, pfd_en, preset, div_rst
 BIAS (beta multiplier, start-up, bandgap pump reference) ─► every analog block
```

Every analog block is hand-written SPICE on the kit's devices, one subcircuit a file in circuits/, and the loop closes on transistors in ngspice. The control logic is synthesisable SystemVerilog in rtl/, checked by the logic bench around a Python loop plant (doc/logic.md). The model bench gives the sampled loop model its parameters from short transistor runs at each corner and prints cold lock with the band search, relock after standby, phase margin, bandwidth and jitter (doc/model.md). The pump is not drawn yet and the logic has not been through the stock flow (see signoff/pending).

## Results

All figures come from ngspice on the schematic (nothing is drawn or extracted yet) or from the model fed by schematic runs, in the clean-clone CI run of commit 9f6f338, from the bench named in each row. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, -40 °C, low R and C). The range and pump rows run at -40 and 125 °C at each corner's process and supply, and the table gives the worse of the two.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | at most 600 | 341.1 | 215.5 | 551.3 | ring |
| Highest band at 1.3 V (MHz) | at least 900 | 1367.6 | 957.3 | 1971.3 | ring |
| Smallest band overlap (%) | at least 10 | 31.3 | 33.1 | 30.4 | ring |
| Pump mismatch over 0.45 to 1.3 V (%) | at most 1 | 0.285 | 0.376 | 0.325 | pump |
| Pump mismatch, worst of 20 samples (stretch, %) | at most 3 | 2.245 | | | pump |
| Whole transistor loop locks (lock_typical) | 1 | 1 | | | lock |
| Split loop locks (lock) | 1 | 1 | 1 | 1 | loop |
| Static phase error (ps) | at most 30 | 8.94 | 18.80 | 7.61 | loop |
| Reference spur (dBc) | at most -35 | -54.7 | -56.2 | -54.0 | loop |
| Model against runs, settling (%) | at most 20 | 8.3 | 7.8 | 10.0 | loop |
| Model against runs, overshoot (%) | at most 20 | 14.4 | 15.1 | 10.9 | loop |
| lock_ok while the PFD is in reset (V) | at most 0.18 | 0.000 | 0.000 | 0.000 | loop |
| vctrl, C1 and vref at the first band trial (mV) | at most 10 | 0.78 | 5.12 | 0.22 | preset |
| Jitter, 10 kHz to 25 MHz (ps rms) | at most 12 | 9.83 | 9.35 | 9.19 | model |
| Cold lock, worst N (us) | at most 10 | 7.92 | 8.60 | 7.62 | model |
| Relock after 100 us of standby (us) | at most 2 | 1.40 | 1.68 | 1.16 | model |
| Loop bandwidth at N = 16 (MHz) | 1.6 to 2.4 at tt | 2.327 | 1.611 | 3.000 | model |
| Phase margin, worst N and band (stretch, degrees) | at least 55 | 59.0 | 62.8 | 45.9, unmet | model |
| Failing cases of the logic bench | 0 | 0 of 26 | | | logic |
| Output bits unknown after reset | 0 | 0 | | | logic |
| Power at N = 18, buffer and load included (mW) | at most 14 | 4.403 | | | power |

The lock bench is the main job. It runs the whole transistor loop at every corner from its preset band and vctrl, released as the sequencer will: pfd_en rises 0.3 ns after a reference edge and the first divided edge lags the next reference edge by 1 ns. div_rst falls at one fixed time, so the corner's divider latency and the ring's phase when it falls place that first edge, in steps of a whole oscillator period. A 130 ns pre-run of the same deck finds the edge, and the main run moves the reference and pfd_en by the difference (the reference is free in phase). The bench fails when the first error is not 1 ns within 0.2 ns. The run stops 23 periods after lock_ok has held for 20, and the 20 edges after the flag give tracking_error_ps, which is not yet the static phase error. Row lock reads this bench at every corner. The table above is still the CI run of 9f6f338, where row lock read the split loop and this bench ran at tt alone. doc/lock_transient.png (written by benches/lock_plot.py) shows that CI run at tt, which started from 1043 ps, flagged lock 0.92 us after the release and took 13.3 CPU minutes.

`signoff sim` runs of the bench at commit 91dbe0c, on an 8-core machine shared with other runs, gave these figures. The tt pre-run deck, run again on its own, took 46 CPU seconds, and ss_hot ran to its 90 cycles without 20 clean edges in a row, ending at -80 ps (doc/failures/lock-release-corners.md).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Divider latency from div_rst, beyond 16 ring cycles (ns) | 1.840 | 1.533 | 0.738 |
| First error with div_rst alone, pre-run (ps) | 1043.3 | 711.8 | -47.4 |
| Reference shift (ps) | 43.3 | -288.2 | -1047.4 |
| First error of the main run (ps) | 999.8 | 994.9 | 1000.0 |
| Locked | 1 | 0 | 1 |
| Lock flagged after the release (us) | 0.90 | | 0.50 |
| Tracking error, 20 edges after the flag (ps) | -41.2 | | -10.0 |
| CPU (s) | 638 | 775 | 626 |

The loop bench runs at every corner in the split form. Its settling runs keep the PFD, the pump with its switched-capacitor filter, the loop filter and the bias as transistors, and replace the oscillator and dividers by a behavioural integrator fitted at the corner to the preset band's measured curve and to the dividers' measured latency. One run takes the 1 ns phase step and one takes N from 16 to 17, and the static phase error and the spur come from their locked tails. Beside them, ten reference cycles on the whole transistor loop, started in lock, show 16 oscillator cycles a divided period and a correction of the right sign at every corner. The sampled model in impelo/model.py runs both steps with the corner's measured Icp, R, C1, C2 and curve for the two model rows.

The model bench measures every band's curve, the pump, the filter, the dividers' latency and the held nodes' leakage at the corner, then runs the band search as the logic does, the loop from its release, relock from the standby state, the exact sampled loop gain and the jitter estimate (the ring's impulse sensitivity from charge kicks and .noise at frozen points of the cycle, with the pump, filter and reference noise shaped by the loop). doc/phase_noise_tt.png shows the estimate at tt by source. benches/phase_noise_plot.py drew it from a run of `benches/jitter_estimate.py tt` at commit 3912098, which takes the drawn filter and the nominal Icp and gives 9.41 ps.

Three rows took three recorded attempts each. The static phase error came inside 30 ps at every corner with matched switch drives and 1 pF on the steering node (doc/failures/pump-static-phase-error.md). The lowest band reaches below 600 MHz at ff and 125 °C because band 7 drops part of its floor current (doc/failures/vco-range-fast-hot.md). The jitter came from 47 ps to under 10 ps by filtering the ring's floor current and quietening its bias rails (doc/failures/ring-rail-noise.md). The stretch phase margin misses at ff_cold, where the band gains are highest. Rows not met, and parts not built, stand in signoff/pending with their reasons. `make crossings` ran each block's shortest bench at the range crossings once, outside CI, and every row held there (doc/crossings.rst).

### CI time

The CI run of commit 9f6f338 took 29.4 minutes of wall time on 8 cores for `.ci/run` as a whole, and its benches took 128.1 CPU minutes in all (the sum of every bench's final cpu_s line, mismatch samples and the three faults included), inside the 150 CPU minutes that keep CI under 120 minutes on a 2-core machine. The largest are the loop bench (32.5 minutes over three corners), the pump bench (28.6, 21.1 of them the 20 mismatch samples), the model bench (15.1), the model fault's three corners (13.5) and the lock bench (13.3). That run ends in SIGNOFF OPEN with all three faults caught. The lock bench now runs at all three corners, which took 34 CPU minutes in the sim runs above where tt took 10.6, so it adds about 23 CPU minutes, which on the 128.1 of that CI run passes the 150-minute budget. No CI run with it has been made yet. The run of commit 020d5b0 before it printed the same figures in 25.6 minutes and 113.6 CPU minutes, so the times move by about a tenth from run to run, and the wall time has little room under the 30 minutes we allow on 8 cores.

## Use

On a fresh machine with the tools below:

```
make lock     # the whole transistor loop at typical (about 15 CPU minutes): lock figures and build/lock/lock.png
make check    # the test command: pytest, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv on first use (numpy, matplotlib, pytest, cocotb). `make tables` writes the device tables used for sizing into build/tables, and `make crossings` runs the crossings.

The project needs these tools of the machine image: ngspice, Icarus Verilog and Yosys for the logic bench, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, each standing in signoff/pending with its reason.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, with pll.spice and cp.spice above them |
| benches/ | the command benches that signoff runs (ring, pump, preset, lock, loop, power, model, logic), the crossings, the sizing tables and the development benches |
| rtl/, tb/ | the control logic, its cocotb bench and the Icarus reset test |
| impelo/ | the loop model, the loop plant, the jitter estimate and every measurement |
| signoff/ | the configuration, the locked limits copies and the pending list |
| doc/ | datasheet, design review table, model and logic notes, crossings and failure notes |
| tests/ | pytest cases, the logic bench's parameter sets and the planted faults |

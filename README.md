# Impelo

Impelo is a 600 to 900 MHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the sampling clock of a 10-bit converter, multiplying a 50 MHz reference by N = 12 to 18, and it is built around a Jae-Shin Lee clamped charge pump, because the converter reads any up/down imbalance of the pump as timing skew and spurs.

```
 ref ─┬─► PFD ─up/dn─► CP (clamped) ─icp─► LPF ──vctrl──► VCO ─┬─► BUF ─► clk_adc (sampling switch)
      │    ▲  └─ lock_ok    ▲ vref ◄── SCF ◄── vctrl          │
      │    └── div ◄── counters P=6, S ◄── ÷2/3 TSPC ◄────────┘
      └─► logic: sequencer, band search, lock detect, registers ─► band, s, icp, stby, pfd_en, preset, div_rst
 BIAS (beta multiplier, start-up) ─► every analog block
```

Every analog block is hand-written SPICE on the kit's devices, one subcircuit a file in circuits/, and the loop closes on transistors in ngspice. The control logic, the loop model bench and the pump layout are not built yet (see signoff/pending).

## Results

All figures come from ngspice on the schematic (nothing is drawn or extracted yet), from the bench named in each row, in the clean-clone CI run of commit 9e5c75f (the design as committed here) unless a row says otherwise. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, -40 °C, low R and C). The range and pump rows run at -40 and 125 °C at each corner's process and supply, and the table gives the worse of the two.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band at 0.45 V (MHz) | at most 600 | 411.0 | 256.7 | 659.4, unmet at 125 °C | ring |
| Highest band at 1.3 V (MHz) | at least 900 | 1377.3 | 947.5 | 2020.3 | ring |
| Smallest band overlap (%) | at least 10 | 44.8 | 44.3 | 44.5 | ring |
| Pump mismatch over 0.45 to 1.3 V (%) | at most 1 | 0.280 | 0.454 | 0.314 | pump |
| Pump mismatch, worst of 20 samples (stretch, %) | at most 3 | 3.22, unmet | | | pump |
| Whole transistor loop locks (lock_typical) | 1 | 1 | | | lock |
| Split loop locks (lock) | 1 | 1 | 0, unmet | 1 | loop |
| Static phase error (ps) | at most 30 | 50.71, unmet | none, unmet | 37.25, unmet | loop |
| Reference spur (dBc) | at most -35 | -52.9 | none, unmet | -50.6 | loop |
| Model against runs, settling (%) | at most 20 | 17.2 | 17.4 | 18.1 | loop |
| Model against runs, overshoot (%) | at most 20 | 16.3 | 24.5, unmet | 8.4 | loop |
| lock_ok while the PFD is in reset (V) | at most 0.18 | 0.000 | 0.000 | 0.000 | loop |
| Power at N = 18, buffer and load included (mW) | at most 14 | 2.710 | | | power |

The lock bench is the main job. It runs the whole transistor loop at tt from its preset band and vctrl, released as the sequencer will: pfd_en rises 0.3 ns after a reference edge and div_rst falls early enough that the first divided edge lags the next reference edge by about 1 ns. In the CI run it started from 1162 ps, flagged lock (20 consecutive edges within 100 ps) 0.96 us after the release, and ended at -44.3 ps over its last 20 edges. doc/lock_transient.png (written by benches/lock_plot.py from that run's waveforms) shows it.

The loop bench runs at every corner in the split form. Its settling runs keep the PFD, the pump with its switched-capacitor filter, the loop filter and the bias as transistors, and replace the oscillator and dividers by a behavioural integrator fitted at the corner to the preset band's measured curve and to the dividers' measured latency. One run takes the 1 ns phase step and one takes N from 16 to 17; the static phase error and the spur come from their locked tails. Beside them, ten reference cycles on the whole transistor loop, started in lock, show 16 oscillator cycles a divided period and a correction of the right sign at every corner. The sampled model in impelo/model.py runs both steps with the corner's measured Icp, R, C1, C2 and curve for the two model rows.

Rows not met, and parts not built, stand in signoff/pending with their reasons. The static phase error misses at every corner because the pump's switches inject charge that does not cancel, and at ss_hot it leaves the lock window, so that corner neither holds lock nor gives a spur (doc/failures/loop-static-phase-error.md). The lowest band misses at ff and 125 °C (doc/failures/vco-range-fast-hot.md). The model, jitter, lock-time, bandwidth and logic rows wait for the model bench and the control logic.

### CI time

The CI run of commit 9e5c75f took 41.3 minutes of wall time on 8 cores, and its benches took 164.5 CPU minutes in all (the sum of every cpu_s line, samples and the fault included). The largest are the loop bench (53.0 minutes over three corners), the pump bench (45.0, 20 of its runs being mismatch samples) and the lock bench (28.2). The ring bench took 28.8, the power bench 7.1 and the pump fault 2.4. That is over the 150 CPU minutes that keep CI under 120 minutes on a 2-core machine, so the miss stands in signoff/pending under ci_budget.

## Use

On a fresh machine with the tools below:

```
make lock     # the whole transistor loop at typical (about 30 CPU minutes): lock figures and build/lock/lock.png
make check    # the test command: pytest, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv on first use (numpy, matplotlib, pytest). `make tables` writes the device tables used for sizing into build/tables.

The project needs these tools of the machine image: ngspice, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, each standing in signoff/pending with its reason.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, pll.spice and cp.spice above them, and the two small scripts that write the counter and pump netlists |
| benches/ | the command benches that signoff runs (ring, pump, lock, loop, power), the sizing tables and the bias development bench |
| impelo/ | the loop model and every measurement |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | datasheet, design review table and failure notes |
| tests/ | pytest cases and the planted faults |

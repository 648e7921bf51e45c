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

All figures come from ngspice on the schematic (nothing is drawn or extracted yet), from the bench named in each row. Corners are tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, -40 °C, low R and C).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band at 0.45 V | at most 600 MHz | 389.3 | 256.7 | 554.6 | ring |
| Highest band at 1.3 V | at least 900 MHz | 1438.5 | 1024.1 | 2024.4 | ring |
| Smallest band overlap | at least 10% | 54.2 | 44.5 | 65.6 | ring |
| Pump mismatch over 0.45 to 1.3 V | at most 1% | 0.216 | 0.454 | 0.116 | pump |
| Pump mismatch, worst of 20 samples (stretch) | at most 3% | 3.22, unmet | | | pump |
| Transistor loop locks (lock_typical at tt, lock everywhere) | 1 | 0, unmet | 0, unmet | not read | loop |
| Phase run, last phase error of 70 cycles | within 100 ps | -119 ps | -164 ps | | loop |
| lock_ok while the PFD is in reset | at most 0.18 V | 0.000 | 0.000 | not read | loop |
| Divide run, relock after N from 16 to 17 | | 0.86 us | none | not read | loop |
| Power at N = 18, buffer and load included | at most 14 mW | 2.707 | | | power |

The loop bench runs two transients at once. The phase run releases the loop from its preset band and vctrl with about 1 ns of phase error. The divide run starts in phase at N = 16, changes N to 17 five reference cycles later, and runs 100 more cycles. Lock means 20 consecutive reference edges within 100 ps. The ff_cold loop run was stopped at the 75-minute limit then in force, so its cells say not read; the limit is now 100 minutes. At ss_hot the two runs took 5536 s of CPU together (about 50 minutes of wall time), over the 30 minutes a corner that the specification aims at, so the split form of the loop bench is the next step. The loop does not yet lock from the bench's release, because the bench releases the PFD just before a reference edge and the kick that follows swings the phase error by up to 8 ns (doc/failures/loop-lock-window.md). doc/lock_transient.png (written by benches/lock_plot.py from the CI run's tt waveforms) shows both runs.

Rows not met, and parts not built, stand in signoff/pending with their reasons. The static phase error misses its limit because the pump's switches inject charge that does not cancel (doc/failures/pump-static-phase-error.md). The model, jitter, lock-time and logic rows wait for the model bench and the control logic.

## Use

On a fresh machine with the tools below:

```
make lock     # the transistor loop at typical: lock figures and build/lock/lock.png
make check    # the test command: pytest, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv on first use (numpy, matplotlib, pytest). `make tables` writes the device tables used for sizing into build/tables.

The project needs these tools of the machine image: ngspice, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, each standing in signoff/pending with its reason.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, pll.spice and cp.spice above them, and the two small scripts that write the counter and pump netlists |
| benches/ | the command benches that signoff runs (ring, pump, loop, power), the sizing tables and the bias development bench |
| impelo/ | the loop model and every measurement |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | datasheet, design review table and failure notes |
| tests/ | pytest cases and the planted faults |

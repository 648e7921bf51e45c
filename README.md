# Impelo

Impelo is a 600 to 900 MHz integer-N charge-pump PLL on SKY130 at 1.8 V. It is the sampling clock of a 10-bit converter, multiplying a 50 MHz reference by N = 12 to 18, and it is built around a Jae-Shin Lee clamped charge pump, because the converter reads any up/down imbalance of the pump as timing skew and spurs.

```
 ref ─┬─► PFD ─up/dn─► CP (clamped) ─icp─► LPF ──vctrl──► VCO ─┬─► BUF ─► clk_adc (sampling switch)
      │    ▲  └─ lock_ok    ▲ vref ◄── SCF ◄── vctrl          │
      │    └── div ◄── counters P=6, S ◄── ÷2/3 TSPC ◄────────┘
      └─► logic: sequencer, band search, lock detect, registers ─► band, s, icp, stby, pfd_en, preset, div_rst
 BIAS (beta multiplier, start-up) ─► every analog block
```

## Results

RESULTS_TABLE

## Use

On a fresh machine with the tools below:

```
make lock     # the transistor loop at typical: lock figures and build/lock/lock.png
make check    # the test command: pytest, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv on first use (numpy, matplotlib, pytest).

The project needs these tools of the machine image: ngspice, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, each standing in signoff/pending with its reason.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, and pll.spice and cp.spice above them |
| benches/ | the command benches that signoff runs (ring, pump, loop, power) and the sizing tables |
| impelo/ | the loop model and every measurement |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | datasheet, design review table and failure notes |
| tests/ | pytest cases and the planted faults |

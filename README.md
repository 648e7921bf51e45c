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

RESULTS_TABLE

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

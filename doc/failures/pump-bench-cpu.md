# Pump bench over its CPU budget

The first pump bench ran the whole sweep as one transient, stepping vctrl every 600 ns with the reference running, and took 540 s of CPU at tt against a budget of one minute. Two things cost it. A tran step of 50 ps also capped the largest step at 50 ps, and vref from the switched-capacitor filter closes only a fifth of each step a reference period, so every step needed many periods to settle.

We now run one short transient a point (80 ns with up on, 80 ns with down on, two periods averaged at the end of each) inside one ngspice session. Each point starts from its own operating point with vref at vctrl through alterparam and reset, which keeps a sample's mismatch. The bench takes 45 to 55 s a corner at reltol 1e-3, and its worst mismatch moved by 0.002% against reltol 1e-4.

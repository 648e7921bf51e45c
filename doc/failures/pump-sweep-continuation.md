# Pump sweep continued from point to point did not settle

Four codes at every corner had to fit the CI budget, so we tried one transient a code in which the forced vctrl steps by 50 mV from point to point and the filter's vref follows. The filter moves vref a fifth of the way each reference period, so a step needs some 30 periods, and with vref pulled to vctrl at each step the replica midpoint still had to slew through the 3 pF replica capacitor. At tt and 125 C it sat 52 mV below vctrl just after a step and 10.7 mV below it 200 ns later, and the mismatch read 4% at the step and 0.12% after 200 ns (development run on the circuits before the mirror fix, code 1, schematic). A point had to run well over the 160 ns the bench ran before.

Each point's cost was its transient, not its operating point: the old deck spent about 1.9 s on 160 ns, 0.7 to 1.1 s reloading the circuit at reset and 0.25 to 0.4 s on the operating point. Each point now starts from its own operating point through alter, with no reset, seeded by nodesets from an operating point of the same circuit and code, and runs 60 ns. Without the seed ngspice fell to gmin stepping at every point, and at -40 C also with a seed from another code, so each code has its own deck.

Let go at the operating point, vref left vctrl by up to 1.2 mV in the filter's first periods and took some 20 periods to return, which moved code 0's mismatch by up to 0.3% of Icp at ss_hot. The bench therefore holds vref at vctrl through 100 Ohm at every sweep point, and measures the filter's own error once, at code 1 and 0.9 V, after 30 periods with vref let go.

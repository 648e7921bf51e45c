# Pump current followed the supply

The bias made the pump current from a tap of the mid-rail divider, 0.756 V at 1.8 V, over three units of the filter resistor. The tap is a fixed share of vdd, so Icp R moved with the supply. benches/bias_bench.py at tt gave these icp_ref currents for that divider.

| Supply | icp_ref, tap of vdd | icp_ref, bandgap |
|---|---|---|
| 1.71 V | 23.49 uA | 24.87 uA |
| 1.80 V | 24.95 uA | 25.03 uA |
| 1.89 V | 26.41 uA | 25.19 uA |

We replaced the tap with a current-mode bandgap in bias.spice. An op-amp holds the emitter of one pnp and the top of R1 over eight pnp at the same level, and R2 from each to vss adds a current that falls with temperature as the pnp's rises. The mirror copies the sum into R3, which gives 0.756 V. The mid-rail divider keeps its 10 uA and its 0.879 V at 1.8 V. At tt the level (vref_vi) stays between 0.755 and 0.758 V from -40 to 125 C at both ends of the supply, from ngspice operating points on bias alone.

Icp R now holds within 0.7% over the supply at tt, and within 1.7% over the five corners of the bias bench (0.2447 V at ss_cold to 0.2531 V at ff_hot). The resistors of the V-to-I stage are drawn at 1.41 um, the width the kit draws, from the same unit as the filter resistor.

The bandgap costs about 53 uW at tt (the bias bench gives 0.263 mW against 0.210 mW). It needs its own start-up, because with both pnp off the two inputs of its op-amp look alike and the current rose only 2.5 us after the supply at tt. With the start-up the bias bench reads start times of 1.09 us at tt, 1.14 us at ss_hot, 1.01 us at ff_cold and 1.62 us at ss_cold, from the start of its 1 us supply ramp, where the tap gave 0.90 to 0.91 us at each.

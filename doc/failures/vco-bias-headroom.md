# Oscillator too slow with a compressed top

The first cut used pfet_01v8 diodes and starve sources for the ring's pbias rail, with the starve sources only four times the diode. A pfet_01v8 needs well over 1 V of Vsg at these currents, so pbias sat near 0.34 V at 1.3 V of control and the control transistor below it went into triode. Band 0 reached only 311 MHz at tt and band 7 ran too slowly to count.

We moved the pbias diode, its copy into nbias and the three starve sources to pfet_01v8_lvt (8/0.5 for each unit), which keeps Vsg near 0.9 V at 150 uA, raised the starve ratio to six, and put about 6 kOhm of res_high_po under the control transistor. The bands now rise evenly to 1.3 V and band 0 reaches about 1440 MHz at tt.

# Ring drifts for microseconds after a wake

With vctrl held, the ring sped up for microseconds after every wake from standby. In band 0 at mid-rail it moved 3000 ppm from 0.5 to 3 us at tt and 4100 ppm at ss, 1.71 V, 125 °C. The running loop tracked this drift, so the lock bench's mean error after the flag was a tracking error, and lock at ss_hot took longer than the split loop and the model showed, because their curves are taken in the first 300 ns after a wake.

We found two causes, each in runs of the ring with its bias, prescaler and clock buffer, woken at 20 ns and held for 3.2 us (development runs at reltol 1e-3 and 50 steps a cycle, schematic). A run started awake from its operating point, with no standby, drifted by less than 1 ppm, so both causes come from the wake.

The first cause was the off bank groups. An off group's bottom plate reaches vss only through its switch, so it has no DC level. It follows the ring swing, clamps about 0.4 V below vss through the switch's drain junction, and its mean creeps up as the junction leaks. Three keepers were tried, each a PMOS from vdd on every plate.

| Attempt | Keeper | Band 0 at mid-rail, tt | Drift, 0.5 to 3 us |
|---|---|---|---|
| 1 | w 0.42, l 4, gate on ivco_ref | 981 MHz, down from 1196 | 52 ppm |
| 2 | w 0.42, l 8, gate on ivco_ref | 822 MHz | 35 ppm |
| 3 | w 0.42, l 0.15, gate on its own diode in subthreshold | 1212 MHz | 71 ppm |

The long keepers held the plates but moved the band by a fifth or more. Their channel is in triode near the top of the plate's swing, so by our estimate it couples the plate to the gate with up to 14 fF, and the off groups load the ring almost as much as on ones. A high-resistance poly resistor near 2 MOhm was not tried, because the kit's model puts about 5 fF of its body capacitance on each end. By its drain area and overlap the minimum keeper adds about 0.3 fF. It holds the top of the plate's swing at vdd, so the plate runs from about 0.6 V to 1.96 V at tt and the junction stays reverse-biased. The plates settle within 50 ns of the wake, and band 0 runs 1.3% faster than with floating plates, since the reverse-biased junction has less capacitance. We kept attempt 3.

The second cause was left at 71 ppm at tt and 93 ppm at ss_hot, and it did not change with the keeper current. In standby the floor sink is steered from pbias to vdd through an NMOS, which parks its drain at vdd less a threshold. The drain then steps by 40 to 80 mV at every wake, depending on the corner, and the sink's overlap capacitance kicks its filtered gate by about 0.2 mV. The floor filter takes about a microsecond to return, and the ring's frequency follows the floor current.

| Attempt | Floor sink in standby | Drain step at wake, tt | Drift, 0.5 to 3 us, tt |
|---|---|---|---|
| 1 | parked at vdd (as built) | 57 mV | 71 ppm |
| 2 | last filter capacitor four times larger | 57 mV | 28 ppm |
| 3 | park switch narrowed to 0.42 um | about -250 mV | -1251 ppm |
| 4 | parked in an lvt diode like pbias's, 6 um wide | 1 to 2 mV at every corner | -5 ppm |

Attempt 2 also slowed the filter's settling after power-up, so we did not keep it. Attempt 3 showed how closely the parked level must match the running one. The replica diode of attempt 4 follows pbias over process, supply and temperature, because it is the same device carrying the floor current. By operating points at mid-rail its level is within 2 mV of the running level at tt, ss_hot, ff_cold, ss at -40 °C and ff at 125 °C, and within 4 mV in band 7. At 0.5 V of control it sits 5 to 8 mV low, and at 1.2 V 15 to 30 mV high, the most at ss and -40 °C.

With both repairs the ring moves -4.8 ppm at tt, -0.9 ppm at ss_hot and -5.6 ppm at ff_cold in band 0 at mid-rail, and -7.9 ppm at tt in band 3 at 0.85 V. The drift bench now holds this at every corner (row ring_drift).

# Pump mismatch read high at the low codes

The pump bench turned the up source on for 80 ns and then the down source for 80 ns at each point, and averaged the last 40 ns of each half. At the flip the two sources change places between vctrl and steer, op-amp A's load swings by twice Icp, and the replica loop takes some 100 ns to recover. The down window fell inside that recovery. At tt and 125 C, code 1 and 0.45 V, the down current was still 0.065 uA (0.14% of Icp) above its settled value, so the bench read -0.27% where the settled figure is -0.13% (development runs of the sweep deck on the schematic, windows up to 280 ns after the flip). The error grows as Icp falls, and it made most of the 0.685% that the design review read at code 0 (finding 26).

We now switch both sources onto vctrl from each point's operating point, so the forced source carries Iup - Idn without a flip, and take Icp from the two sources' drain currents. On the circuits the design review read, the new bench reads 0.093% at code 0 and 0.100% at code 1 (pump bench, tt, 125 C, schematic). Each point compares its two reference periods and fails if the mismatch moves by more than 0.1% of Icp, or steer or the replica midpoint by more than 0.25 mV.

With the circuits changed for the codes, the worst mismatch over codes 0 to 3 is 0.030%, at code 0 at ff_cold and -40 C (pump bench, schematic).

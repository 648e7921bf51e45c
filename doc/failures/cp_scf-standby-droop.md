# Held vref rises in standby at ss_hot

With p switches twice as wide as the n switches, vref rose by 2.7 to 4 mV over 100 us of standby at ss_hot. The p drain junctions face the n-well at vdd and outweighed the n junctions facing the substrate. We made the n and p widths equal on every switch that touches vref. The drift is now between -1.1 and +0.3 mV over 100 us. This cancellation depends on the junction models, so it should be checked again on the extracted netlist.

The filter's switches have low-Vt PMOS halves now, whose sidewalls leak 5.6 times less, so a standard-Vt PMOS held off on vref (xpleak) makes up their share of the balance (cp_scf-switch-mid-rail-cold.md).

# Replica loop slow to return after standby

Standby parked op-amp B's first stage, which drives the down-source gate vbn, at vss, while the replica up source pulled rep to the rail. At wake the folded cascode had to raise vbn by about 0.7 V and pull rep back through the 3 pF capacitor, at least 0.35 us at ss_hot against the 0.2 us the plan allows the clamps (design review, finding 13).

We removed the switch that parked the first stage, so vbn holds near its running level on its own capacitance through standby. The wake bench (benches/wake.py, bias, cp and the filter on the schematic, vctrl at 0.9 V, 2 us of standby) gives these figures with the design as committed.

| Corner | vbn running | vbn at wake | Replica within 5 mV of vref | Steer within 5 mV of vref |
|---|---|---|---|---|
| tt | 0.657 V | 0.611 V | 0.121 us | 0.088 us |
| ss_hot | 0.606 V | 0.556 V | 0.161 us | 0.115 us |
| ff_cold | 0.692 V | 0.651 V | 0.095 us | 0.082 us |

vbn droops about 45 mV over 2 us, so a much longer standby brings back part of the old wait. We haven't run standby longer than 2 us.

# Op-amp B loop gain read wrong

Our first loop-gain run opened op-amp B's loop at its output, between the folded-cascode node and the down-source gate. Both sides of that cut are capacitive (0.5 pF against about 2.5 pF), so the voltage injection read a loop gain that levelled at 2 above 1 GHz and never crossed unity. The bench refused the figure.

We now open both loops at the op-amp's inverting input, where a small gate loads the steering node or the replica midpoint, so the injection sees a high impedance on the load side. Over the three corners and the two crossings, op-amp B then shows at least 68 dB and 61 degrees of margin, and op-amp A (with its Miller capacitor raised to 0.8 pF) at least 64 dB and 50 degrees.

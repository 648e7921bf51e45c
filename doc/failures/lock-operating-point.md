# Lock bench started away from its preset

After the ring's floor filter went in (doc/failures/ring-rail-noise.md), the lock bench at tt no longer locked. The deck's operating point failed dynamic and true gmin stepping and then source stepping, where ngspice reported a singular matrix at the floor filter node nfloor_f1. It fell back to a transient op, and that dropped the deck's .ic. The loop then started with vctrl at 0.523 V instead of the preset 0.855 V, slipped cycles and was still 40 ps out after 90 periods (signoff sim, lock bench at tt, schematic). The CI run of 6830372 stopped the bench on the singular-matrix line.

The floor filter nodes reach a DC path only through 110 and 440 kOhm and the floor diode, which the stepped sources leave off. We added `rshunt=1e12` to the whole-loop decks in impelo/closedloop.py. That is 1 pA a volt on each node. With it, dynamic gmin stepping converges, the .ic holds, and the bench locks in 0.92 us (CI run of 3912098). The run check in impelo/spice.py still refuses a singular matrix anywhere in the log, because a transient op found that way drops every .ic (tests/test_spice.py).

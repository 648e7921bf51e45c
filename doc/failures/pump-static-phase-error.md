# Static phase error from the pump's steering switches

The first closed loop at tt locked with div about 55 ps ahead of ref, against the specification's 30 ps. An open-loop bench (bias, pfd, cp and the filter, ref and div at 50 MHz through kit inverter pairs, vctrl at 0.96 V) puts the zero of the net charge per period at -73 ps at tt. The up and dn edges at the switch gates match within 5 ps, so the PFD is not the cause.

Probing each switch shows the up switch delivering 1.4 fC more than its pulse and the down switch removing 2.0 fC less, both in the same direction. Both steering switches turn off together at the start of the pulse and on together at its end, so their PMOS channel charge lands on steer with the same sign and steer jumps 30 to 50 mV. The switches overlap by 25 to 50 ps at each edge (make before break), and through that overlap steer's error flows into vctrl. The series switches add a smaller share on vctrl the same way.

We added half-size dummies on steer (Dtup, Dtdn) and on vctrl (Dsup, Dsdn), each gated in antiphase to its switch. This brings the net charge at zero offset down by about 45 %.

| Corner | Charge at 0 ps, before | After | Predicted error, before | After |
|---|---|---|---|---|
| tt | 3.13 fC | 1.73 fC | -73 ps | -39 ps |
| ss_hot | 4.86 fC | 3.30 fC | about -110 ps | about -75 ps |
| ff_cold | 3.25 fC | 1.55 fC | about -74 ps | about -35 ps |

The tt figures come from two offsets (-50 and 0 ps). At ss_hot and ff_cold only the 0 ps point was run, and the error assumes the tt slope of 44 uA. This is not yet fixed. What remains is the steer excursion during the overlap, which the dummies do not remove.

We then tried a 2 pF MIM capacitor (31 by 31 um) from steer to vss, so that the steering switches' charge moves steer by only a few mV. On the open-loop bench this brings the net charge at zero offset down to a third and the predicted error inside the specification at every corner. At tt the two offsets (-50 and 0 ps) give a slope of 51 uA, and ss_hot and ff_cold use that slope. A 1 pF capacitor gave 0.63 fC at tt, so most of the gain comes from the first picofarad.

| Corner | Charge at 0 ps | Predicted error | Op-amp A phase margin | Mismatch |
|---|---|---|---|---|
| tt | 0.50 fC | -10 ps | 45.5 degrees | 0.23 % |
| ss_hot | 1.13 fC | about -22 ps | 40.1 degrees | 0.51 % |
| ff_cold | 0.62 fC | about -12 ps | 47.9 degrees | 0.12 % |

The capacitor loads op-amp A's output and takes its phase margin below 45 degrees at ss_hot, so we took it out again. A smaller capacitor, more compensation in op-amp A or a shorter overlap may still get there. We haven't run those, and we haven't measured op-amp A's margin without the capacitor either.

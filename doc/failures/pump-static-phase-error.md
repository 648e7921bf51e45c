# Static phase error from the pump's steering switches

The first closed loop at tt locked with div about 55 ps ahead of ref, against the specification's 30 ps. An open-loop bench (bias, pfd, cp and the filter, ref and div at 50 MHz through kit inverter pairs, vctrl at 0.96 V) puts the zero of the net charge per period at -73 ps at tt. The up and dn edges at the switch gates match within 5 ps, so the PFD is not the cause.

Probing each switch shows the up switch delivering 1.4 fC more than its pulse and the down switch removing 2.0 fC less, both in the same direction. Both steering switches turn off together at the start of the pulse and on together at its end, so their PMOS channel charge lands on steer with the same sign and steer jumps 30 to 50 mV. The switches overlap by 25 to 50 ps at each edge (make before break), and through that overlap steer's error flows into vctrl. The series switches add a smaller share on vctrl the same way.

## Attempt 1, dummies

We added half-size dummies on steer (Dtup, Dtdn) and on vctrl (Dsup, Dsdn), each gated in antiphase to its switch. This brings the net charge at zero offset down by about 45 %.

| Corner | Charge at 0 ps, before | After | Predicted error, before | After |
|---|---|---|---|---|
| tt | 3.13 fC | 1.73 fC | -73 ps | -39 ps |
| ss_hot | 4.86 fC | 3.30 fC | about -110 ps | about -75 ps |
| ff_cold | 3.25 fC | 1.55 fC | about -74 ps | about -35 ps |

The tt figures come from two offsets (-50 and 0 ps). At ss_hot and ff_cold only the 0 ps point was run, and the error assumes the tt slope of 44 uA. This is not yet fixed. What remains is the steer excursion during the overlap, which the dummies do not remove. The loop bench's settling runs then read -50.6 ps at tt, -36.3 ps at ff_cold and -147.2 ps at ss_hot, where the loop does not hold lock (loop-static-phase-error.md).

## Attempt 2, 2 pF on steer

We then tried a 2 pF MIM capacitor (31 by 31 um) from steer to vss, so that the steering switches' charge moves steer by only a few mV. On the open-loop bench this brings the net charge at zero offset down to a third and the predicted error inside the specification at every corner. At tt the two offsets (-50 and 0 ps) give a slope of 51 uA, and ss_hot and ff_cold use that slope. A 1 pF capacitor gave 0.63 fC at tt, so most of the gain comes from the first picofarad.

| Corner | Charge at 0 ps | Predicted error | Op-amp A phase margin | Mismatch |
|---|---|---|---|---|
| tt | 0.50 fC | -10 ps | 45.5 degrees | 0.23 % |
| ss_hot | 1.13 fC | about -22 ps | 40.1 degrees | 0.51 % |
| ff_cold | 0.62 fC | about -12 ps | 47.9 degrees | 0.12 % |

The capacitor loads op-amp A's output and takes its phase margin below 45 degrees at ss_hot, so we took it out again.

## Attempt 3, matched switch drives, 1 pF on steer and a zero in op-amp A's compensation

The N and P gates of each switch switched 20 to 80 ps apart at ss_hot, which adds to the overlap (design review, finding 11). We now drive each gate in two stages, a NAND with the enable and an inverter, in opposite order on the N and P sides and sized for their loads. The pump bench's edge run puts the N and P edges of every switch within 8.7 ps of each other at ss_hot (8.0 ps at 125 C, 8.7 ps at -40 C), 7.1 ps at ff_cold and 10.2 ps at tt and -40 C.

The drives alone bring the open-loop balance to -2.1 ps at tt and +7.5 ps at ff_cold, but ss_hot stays at -37.4 ps. A 1 pF capacitor on steer (22 by 22 um) then moves ss_hot to +2.7 ps, and 2 pF gives +7.1 ps, so we kept 1 pF. It costs op-amp A its margin at 125 C (40.4 degrees at ff, 43.4 at tt and 46.5 at ss, where ss had 56.4 without it).

We first raised op-amp A's Miller capacitor from 0.8 to 1.6 pF, which gave 57.8, 61.9 and 65.7 degrees, but it slowed op-amp A and the pump bench's worst mismatch rose from 0.48 to 0.79% at ss_hot and 125 C, and from 0.30 to 0.71% at tt and 125 C. Op-amp B is not the cause, because with B's capacitor back at 0.8 pF and 0.8 pF more beside op-amp A alone the figures stayed at 0.78 and 0.65%. So we kept 0.8 pF and put about 3.3 kOhm in series with it (res_high_po, 10 squares at 1.41 um), whose zero sits near the output pole. Op-amp A then keeps 61.4, 65.5 and 69.2 degrees at ff, tt and ss at 125 C, and the mismatch is back at 0.40% at ss_hot and 0.28% at tt, both at 125 C. Op-amp B shares the cell and keeps 61.8 degrees or more at 125 C.

Each balance below comes from the open-loop charge bench at two offsets (-50 and 0 ps) at the corner's locked vctrl, with each corner's own slope.

| Corner (vctrl) | Drives only | Drives and 1 pF | Drives, 1 pF and 1.6 pF Miller | Drives, 1 pF and the zero resistor |
|---|---|---|---|---|
| tt (0.97 V) | -2.1 ps | +4.3 ps | +4.9 ps | +5.2 ps |
| ss_hot (1.14 V) | -37.4 ps | +2.7 ps | +2.4 ps | +4.1 ps |
| ff_cold (0.99 V) | +7.5 ps | +14.7 ps | +14.7 ps | +14.5 ps |

The capacitor pushes every corner by about +7 ps besides removing the steer error at ss_hot, which leaves ff_cold the largest. We did not try smaller switches from the headroom budget or a shorter overlap, because the predicted error is inside the specification at every corner.

The loop bench (signoff sim, split form, schematic) then reads the static phase error from its settling runs' locked tails, with the zero resistor in place. At N = 17 it comes out 12 to 23 ps more negative than the open-loop bench predicts, but inside the specification at every corner, and ss_hot now holds lock.

| Corner | Balance at N = 16 | Balance at N = 17 | phase_error | Locked | Loop bench CPU |
|---|---|---|---|---|---|
| tt | -3.41 ps | -9.99 ps | 9.99 ps | yes | 327 s |
| ss_hot | -7.83 ps | -19.10 ps | 19.10 ps | yes | 297 s |
| ff_cold | +5.13 ps | +2.39 ps | 5.13 ps | yes | 364 s |

The same runs move the model's overshoot row, which compares the sampled model with the settling runs. At ss_hot the divide step overshoots 14.52% against the model's 10.96%, 24.5% apart as in the CI run the README reports. At ff_cold the phase step now overshoots 10.19% against the model's 12.20%, 19.7% apart against 8.4% in that run, just inside the limit. The pump's charge in short pulses has changed while the model still takes its DC current (model-pump-gain.md).

After the filter was re-sized for 2 MHz and Icp came from the bandgap, we ran the loop bench again at tt and ss_hot with this pump. The figures still sit inside the specification.

| Corner | Balance at N = 16 | Balance at N = 17 | phase_error | Locked | Loop bench CPU |
|---|---|---|---|---|---|
| tt | +0.11 ps | -8.28 ps | 8.28 ps | yes | 523 s |
| ss_hot | -1.91 ps | -19.33 ps | 19.33 ps | yes | 415 s |

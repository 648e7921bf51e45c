# Op-amp A's output stage followed the pump code

Op-amp A's output device took its gate from the pump gate icp_ref, so its current scaled with the pump code. At code 0 (25 uA) it sourced a quarter of what it sourced at code 3, the clamp lost gain, and the design review read 0.685% of mismatch at tt and 125 C, 0.732% at ss_hot, and op-amp A's margin down to 46.8 degrees at tt and 125 C and 43.0 degrees at ff, 1.89 V and 125 C (findings 26 and 42).

The output stage now takes its bias from the op-amp reference iamp_ref. A copy of the reference diode feeds a local output diode at four times the reference, and the output device sources 20 times the reference, at least 1.57 times code 3's Icp at ss and -40 C. We use a local diode because the output gate hung on the 10 uA reference itself took 0.2 us to settle after standby. The output diode is pulled off when the op-amp is disabled, so op-amp A's output stage no longer runs through standby now that icp_ref and iamp_ref stay up for the replica. The NMOS tail went to 5 uA, half the PMOS tail, which keeps op-amp B's replica loop near 60 degrees at code 0.

With the pump bench at code 1 (`signoff sim`, commit b3dacc0, schematic, both temperature ends of each corner) the mismatch reads 0.050 to 0.132% against 0.165 to 0.376% before, and both op-amps keep 93 degrees or more with both loops opened at once. The pump draws 0.64 to 1.51 mW. The sweep over codes 0 to 3, and the margins with one loop opened at a time, are not in the pump bench yet (signoff/pending, pump_codes).

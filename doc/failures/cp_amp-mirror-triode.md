# The clamp op-amp's mirror sat in triode

In cp_amp the folded cascode's NMOS mirror M1 and M2 (4/2) ran at 12.5 uA a square, so their saturation voltage reached 0.58 V when hot, while vcn, a Vgs of the 0.5/1 diode, left them 0.1 to 0.19 V. Every corner had them in triode. Their vds less vdsat was -224 mV at tt and 27 C, -114 mV at ss, 1.71 V and -40 C and -414 mV at ff, 1.89 V and 125 C (idle pump operating points on branch pump-codes, codes 0 to 3, vctrl 0.45, 0.9 and 1.3 V, schematic, design review finding 29). The PMOS sources S1 and S2 sat at the edge (-25 to +29 mV), and the mirror's triode gate voltage took most of C1's headroom when hot. The clamps still held, but with systematic offsets of 9.5 mV on steer and 11.4 mV on the replica (pump bench, tt, 125 C).

Raising vcn alone ran op-amp B's output cascode K2 out of room, since its drain is the down-source gate at about 0.6 V. We widened M1 and M2 to 16/1 and lengthened the vcn diode to 0.5/2, ran the PMOS bias line at half density (the bp diode 16/2, the sources 32/2) and moved the PMOS cascodes to 16/0.5 low-Vt devices with vcp a standard Vt below the supply. The PMOS cascode bias runs at 2.5 uA so that its sink keeps its Vdsat at 125 C. In the pump bench at code 1 (`signoff sim`, commit b3dacc0, schematic) op-amp A's gain rose from 71.7 to 90.3 dB at tt and -40 C.

The pump bench prints each op-amp device's vds less vdsat, the least over codes 0 to 3 and the control range. Run at the merge of pump-codes into main (schematic, both temperature ends of each corner), every device in the signal path keeps a positive margin.

| Device | Least margin | Where |
|---|---|---|
| M1, M2 | 59 mV | ff_cold, -40 C |
| S1, S2 | 190 mV | ss_hot, 125 C |
| op-amp B's K2 | 46 mV | ff_cold, 125 C |
| op-amp A's output pair | 189 mV | ff_cold, 125 C |

The clamp errors are 0.4 mV or less on steer and 0.2 mV or less on the replica. The input pairs' tails still leave saturation, by up to 244 mV at ff_cold and 125 C, at the ends of the control range, where one pair hands the input to the other.

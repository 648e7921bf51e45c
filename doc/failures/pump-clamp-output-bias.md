# Clamp op-amp output stage scaled with the pump code

Op-amp A's output device took its gate from the pump gate icp_ref, so its current was 1.25 Icp and fell to a quarter of code 3's at code 0. The output pole fell with it. Opened one loop at a time, op-amp A kept 58.3 degrees at code 0 against 72.5 at code 1 (pump bench, tt, 125 C, schematic, before the change). The bench before, which opened both loops at once, read 65.8 degrees at code 1 on the same circuit, 6.7 under. The design review (finding 26), with both loops opened at once, read 46.8 degrees at tt and 125 C and 43.0 at ff, 1.89 V and 125 C.

We first hung the output gate straight on the op-amp reference, as a 20-unit copy of its 8/2 diode. That gate added about 3 pF to iamp_ref, which its 10 uA then took 0.2 us to pull down after standby, and it delayed op-amp B's bias with it: the replica settled within 5 mV of vref 0.220 us after the wake and steer 0.197 us, against 0.115 and 0.088 us before (wake bench, tt, schematic), so the replica missed the 0.2 us clamp wait.

The output stage now copies vbo, wired to iamp_ref, into a local diode at four times the reference, and sources 20 times the reference. That is at least 1.57 times code 3's Icp, at ss, 1.71 V and -40 C where the reference is lowest against Icp, and about 195 uA at tt. Op-amp B's copy sits with vbo at vdd, its diode carries nothing and a long weak PMOS holds the output gate at vdd. The wake bench gives 0.143 us for the replica and 0.120 us for steer at tt, 0.145 and 0.103 us at ss_hot, and 0.140 and 0.120 us at ff_cold (schematic, 2 us of standby). Op-amp A now keeps 91.8 to 93.7 degrees at every code, corner and temperature end (pump bench, schematic). The pump draws 1.129 mW at code 1 at tt and 125 C, against 0.690 mW before.

# Op-amp A's output stage followed the pump code

Op-amp A's output device took its gate from the pump gate icp_ref, so its current was 1.25 Icp and fell to a quarter of code 3's at code 0. The output pole and the clamp's gain fell with it. The design review (findings 26 and 42), with both loops opened at once, read 46.8 degrees at tt and 125 C and 43.0 at ff, 1.89 V and 125 C, and 0.685% of mismatch at code 0 at tt and 125 C and 0.732% at ss_hot. Opened one loop at a time, op-amp A kept 58.3 degrees at code 0 against 72.5 at code 1 (pump bench on branch pump-codes, tt, 125 C, schematic, before the change). Opening both loops at once under-read it by 6.7 degrees at code 1.

We first hung the output gate straight on the op-amp reference, as a 20-unit copy of its 8/2 diode. That gate added about 3 pF to iamp_ref, which its 10 uA then took 0.2 us to pull down after standby, and it delayed op-amp B's bias with it. The replica settled within 5 mV of vref 0.220 us after the wake, against 0.115 us before (wake bench, tt, 2 us of standby, schematic), so the replica missed the 0.2 us clamp wait.

The output stage now copies vbo, wired to iamp_ref, into a local diode at four times the reference, and sources 20 times the reference. That is at least 1.57 times code 3's Icp at ss, 1.71 V and -40 C, where the reference is lowest against Icp, and about 195 uA at tt. The output diode is pulled off when the op-amp is disabled, so op-amp A's output stage does not run through standby while icp_ref and iamp_ref stay up for the replica. Op-amp B's copy sits with vbo at vdd, so its diode carries nothing and a long weak PMOS holds its output gate at vdd. The NMOS tail went to 5 uA, half the PMOS tail, which keeps op-amp B's replica loop near 60 degrees at code 0 (pump-replica-margin-code0.md).

The pump bench now sweeps codes 0 to 3 and opens one loop at a time. Run at the merge of pump-codes into main (`signoff sim`, schematic, both temperature ends of each corner), op-amp A keeps 91.7 to 93.5 degrees at every code, and the worst mismatch over the codes is 0.094%, at code 0 at ff_cold and 125 C.

| Corner | Worst mismatch, -40 C | Worst mismatch, 125 C | Op-amp A margin | Op-amp B margin | Pump power at code 1 |
|---|---|---|---|---|---|
| tt | 0.028% | 0.047% | 91.8 degrees | 70.3 degrees | 0.807 to 1.130 mW |
| ss_hot | 0.015% | 0.038% | 91.7 degrees | 61.6 degrees | 0.632 to 0.898 mW |
| ff_cold | 0.028% | 0.094% | 92.1 degrees | 56.4 degrees | 1.052 to 1.497 mW |

The margins are the least over codes, temperature ends and the control range. The worst mismatch is at code 0 everywhere.

# vctrl leaks away at ss_hot when the replica runs through standby

The first version of the running replica kept icp_ref at its running level through standby and parked only the main sources' gates. Op-amp A's output stage is biased from icp_ref, so it then ran through standby too and lifted steer to vdd, with op-amp A's first stage off. At 125 °C the off steering switches passed that level on to the main drains, and the off main switches leaked it into vctrl. In the model bench's leak run at ss_hot (schematic), steer sat at 1.710 V and both drains at 1.651 V. vctrl took 76 nA, and its droop over 100 us of standby came to 158.4 mV, against -1.18 mV before.

We added a transmission gate of minimum size from each main drain to rep, closed in standby. The replica loop holds rep at vref, so no off switch has a voltage across it to vctrl, and what the steering switches pass lands on rep, where op-amp B absorbs it. In the same run the drains then sit at 0.985 V, vctrl takes 0.36 nA and the droop is -0.89 mV at ss_hot.

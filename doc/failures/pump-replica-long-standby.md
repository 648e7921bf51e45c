# Op-amp B slow to settle after a long standby

Standby opened the replica's switches and turned its up source and op-amp B's bias off, so op-amp B had no DC feedback and its nodes drifted. The model bench's wake run starts from the standby operating point, which stands for a long standby. There vbn sat at 0.03 V at tt, and op-amp B then slewed vbn up, overshot and pulled rep back through the 3 pF capacitor. It took longer than the clamp wait of 10 reference periods (200 ns) at tt and ss_hot (design review, findings 13 and 25). The note on the replica's wake ran only 2 us of standby, which hid this. A trickle bias cannot hold op-amp B either, because with the loop open vbn walks to a rail (finding 39).

We weighed two fixes and chose by measurement. The first lengthens the clamp wait to cover op-amp B. At tt that takes 15 periods, which adds 100 ns to every relock and changes the sequencer's count in the RTL. We ran the model bench at ss_hot on a scratch copy of the design before this change with the model's clamp wait at 15 periods. It read relock_us = 1.80, against 1.70 with 10 periods, and op-amp B still took 320.9 ns, past the longer wait, so the wait would need 17 periods or more and relock would near the 2 us limit once the waits of finding 31 are counted. The second keeps the replica running through standby, which removes the cause, so we built that.

The replica's switches are now always on, and op-amp B and its bias run through standby, so vbn and rep stay at their running levels. The main sources' gates leave icp_ref and vbn in standby through transmission gates and park at vdd and vss. A running main source would pull its drain to a rail and put vctrl across its off switch. Only op-amp A's bias is switched off. The main drains rest on rep in standby (see the note on the standby drain leak).

From the model bench (`signoff sim`, one corner each, schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| replica_settle_ns before | 280.6 | 240.9 | 174.9 |
| replica_settle_ns now | 85.1 | 147.8 | 72.1 |
| wake_vbn_offset_mv now | -0.0 | 0.6 | -0.0 |
| relock_us now | 1.38 | 1.72 | 1.18 |
| pump_standby_ua now | 217.2 | 148.8 | 246.1 |

The earlier figures are from the clean-clone CI run of commit 8359990. vbn now starts within 1 mV of its running level. At the wake the main gates take their charge, the down gate from vbn and the up gate from icp_ref. That pulls vbn down by 150 to 180 mV within 2 ns, and op-amp B brings it back within about 40 ns. The slower tail at ss_hot follows vref, which op-amp A's own wake moves by up to 60 mV (45 mV at tt, 25 mV at ff_cold). The filter brings vref back over several periods, and at ss_hot it is still 12.6 mV above vctrl at the release.

The same leak run on the design before this change gave 36.7 uA at tt, nearly all of it the pump's two reference currents. Of the 217.2 uA now, op-amp B draws 63.3 uA (a scratch leak run at tt with op-amp B on a supply of its own) and the replica about one Icp. Most of the rest is op-amp A's output stage. It is biased from icp_ref, which now stays at its running level, so it runs through standby and lifts steer, to vdd at ss_hot. It should take its bias from a node that is off in standby. Row replica_settled now holds vbn inside the clamp wait at every corner.

# Static phase error read on unsettled tails

The loop bench read the static phase error from the charge balance of the last 20 periods of each settling run, at fixed lengths of 55 cycles after the phase step and 115 after the divide step. The balance takes each period's error less its net charge over Icp, so it was meant to drop the slow settling that the tail's mean still holds. It did not drop all of it. On the schematics at commit f6888ea (`signoff sim`, split loop) the mean and the balance of the same tail were far apart, and the balance itself still moved by several picoseconds a few cycles later.

| Run at f6888ea | Mean of the last 20 (ps) | Balance (ps) |
|---|---|---|
| tt, N = 16 | -21.41 | -2.20 |
| tt, N = 17 | 0.28 | -9.87 |
| ss_hot, N = 16 | -47.41 | -3.71 |
| ss_hot, N = 17 | 36.44 | -23.22 |

The balance is exact only where each period's net charge is Icp times that period's error less the settled error. The runs show it is not so on a moving tail, but we did not find which part of the loop makes the difference. The gap between the two figures closed by a factor e every 16 to 20 cycles at both corners, the slow closed-loop pole near the filter zero, so at 55 and 115 cycles they were 20 to 160 ps apart.

The mean and the balance of the same 20 periods differ by exactly the net charge of those periods on C1 and C2 over 20 Icp. We now run each settling run at least as long as before and from there check once a period, in ngspice, whether the last 21 edges are within the lock window and whether that charge is within 3 ps times 20 Icp. The run stops at the first period where both hold. The bench then reads the mean and the balance from the record, prints both and fails if they differ by more than 3 ps, which is what a run that reaches its limit of 160 or 250 cycles unsettled gives. The row reads the larger magnitude of the two, because the longer runs showed the settled error on either side of the balance.

| Run at 80a4142 | Cycles | Mean (ps) | Balance (ps) |
|---|---|---|---|
| tt, N = 16 | 87 | -7.81 | -4.89 |
| tt, N = 17 | 137 | -4.51 | -7.44 |
| ss_hot, N = 16 | 112 | -9.95 | -6.97 |
| ss_hot, N = 17 | 181 | -7.99 | -10.90 |

A first version paused every period from 21 periods before the old length, so that the lock count could build up. A pause moves the later time steps a little, and at tt the divide step's settling moved by one period (0.721 to 0.701 us) and model_settling from 8.3 to 5.7%. The first check now counts the locked edge pairs back over the last 21 periods instead, so no pause comes before the old length, and the model rows read 8.3 and 14.8% at tt and 8.0 and 15.6% at ss_hot as before. The spur is read over the settled tail too, where the pump's pulses are shorter than in the tracking tail, and it fell from -54.6 to -59.8 dBc at tt and from -55.9 to -65.6 dBc at ss_hot.

When the loop rows first ran at both temperature ends, the divide step at ss, 1.71 V and -40 C had not met the 3 ps agreement by 250 cycles, with the low-Vt filter switches in place but op-amp A still in the shared cell (-20.57 ps balance against -17.56 ps tail mean). With op-amp A's own cell it agreed at 174 cycles (-19.84 ps). The limits now stand at 250 and 400 cycles, so a slow corner gets room past that.

# PFD lock flag never set

The first lock window delayed the earlier edge through four inverters of 0.5 um length, about 550 ps at tt. The up AND dn pulse only lasts as long as the reset, about 380 ps at tt then, so it had already gone when the lock flip-flop clocked and lock_ok stayed low at every offset. Two minimum inverters were too short the other way, because the later edge did not reach the master latch before it closed. We now use two inverters of 0.2 um length, which give a window of 80 to 120 ps over the corners, always shorter than the reset pulse.

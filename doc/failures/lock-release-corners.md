# Lock bench started away from 1 ns at the slow and fast corners

The lock bench timed div_rst from a fixed divider latency of 1.75 ns, the figure that gave a 1 ns start at tt. Once row lock read the bench at every corner, the first phase error was off the specified 1 ns. The bench's release with div_rst alone, run as a pre-run of the lock deck, started from 1043.3 ps at tt, 711.8 ps at ss_hot and -47.4 ps at ff_cold (`signoff sim`, schematic, reltol 1e-3). At ff_cold the loop would have started almost in phase, so it would have shown nothing of the pull-in the row asks for.

Two things move the first divided edge. The dividers' latency beyond 16 ring cycles was 1.840 ns at tt, 1.533 ns at ss_hot and 0.738 ns at ff_cold. And the prescaler takes the reset through its data inputs on ring edges, so the first divided edge falls on a ring edge. Moving div_rst moves that edge in whole oscillator periods of 1.25 ns, so no div_rst time puts it within 0.2 ns of 1 ns at every corner.

We kept div_rst where it was and moved the reference instead. The reference is free in phase, and before pfd_en rises it only clocks the pump's switched-capacitor filter. The bench first runs the same deck to 130 ns, just past the first divided edge, which took 46 CPU seconds at tt. It then moves the reference source and pfd_en by the first error less 1 ns, which was 43.3 ps at tt, -288.2 ps at ss_hot and -1047.4 ps at ff_cold. The main runs started from 999.8, 994.9 and 1000.0 ps. The bench now fails when the first error is not 1 ns within 0.2 ns.

At tt the loop flagged lock 0.90 us after the release and at ff_cold 0.50 us after it. At ss_hot it undershot to -387 ps and crept back to -80 ps by its 90th cycle, with no more than 13 edges in a row within 100 ps, so locked is 0 there. The slow tail was the loop tracking the ring's drift after the wake (vco-wake-drift.md).

With the bank keepers in, the bench at ss_hot (`signoff sim` on the tree committed as d3217ee, before this change) flagged lock 0.86 us after the release but stopped the run with only 10 edges after the flag. The run stopped 23 periods after lock_ok had held for 20, and the bench's own flag came 13 periods after lock_ok held. lock_ok's window comes from gate delays, and at ss_hot it passes errors that the bench's 100 ps window does not. We did not measure that window. The run now goes on 16 periods more. At ss_hot it then stopped at 1.39 us with a tracking error of -21.1 ps, and in the CI run of commit 8359990 every corner locked (0.52, 0.86 and 0.50 us). The 16 periods cost about 0.3 us of whole transistor loop a corner. A stop on the bench's own edge criterion would not need them.

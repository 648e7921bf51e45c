# PFD reset pulse too long at ss_hot

With four delay inverters in the reset path the up and dn pulses at zero offset were 540 ps wide at ss_hot, well over the 350 ps the plan allows, and 460 ps with two. Most of it came from the minimum-size NAND gates that form the reset, which drove the reset line of both flip-flops slowly. We doubled the NAND that detects both outputs high and the NAND that makes the reset, and kept two minimum inverters as the delay. The pulse is now 312 to 333 ps at ss_hot and 175 to 185 ps at ff_cold.

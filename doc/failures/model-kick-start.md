# Impulse sensitivity run before the bank plates settle

After the ring's bank keepers went in, the model bench at tt stopped in its jitter estimate: "edges stray 0.4620 ps from a steady local period, against kicks of up to 3.080 ps" (`signoff sim`, model bench, tt, schematic). The kick run starts the ring from its operating point, where each keeper holds its off plate at vdd. Once the ring swings, the plate comes down to its running level within about 40 ns (7 ns time constant in a drift run in band 3 at tt). The first kick came after 12 cycles, 15 ns at 800 MHz, so the period was still moving faster than the fit around each kick follows. Before the keepers the plates crept for microseconds, slowly enough for the fit.

The ring now runs 80 cycles before its first kick (impelo/jitter.py, START_CYCLES), which costs about a quarter more of the kick run. The bench then read 9.77 ps at tt, and in the CI run of commit 8359990 9.77, 9.49 and 9.24 ps at tt, ss_hot and ff_cold.

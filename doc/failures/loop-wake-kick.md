# Loop kicked by the pump waking 23 ns before pfd_en

The first ten-cycle run of the split loop bench woke the whole loop from standby at 2 ns, as the lock bench does, and released pfd_en 23 ns later. At tt the phase error then went from -192 ps to +109 ps and on to -1.5 ns within three reference periods, although the run started at the preset point. The filter took 40 fC and then 155 fC in the first two periods, where the phase errors asked for 10 fC and 5 fC.

The same swing appears with the oscillator and dividers behavioural, so it comes from the pump. We ran the split settling deck twice from the same preset, in phase, once awake from the operating point and once woken at 2 ns. Awake, the first errors were 4, -5, -14 and -21 ps. Woken, they were 61, 314, -506 and -1382 ps. Op-amp B restarts from vbn = 0 after standby (design review, finding 13), and the clamps have not settled 23 ns after the wake, so the up and down sources are far apart for the first pulses.

The benches now start the pump awake. The settling runs hold stby low from the operating point, and pll_deck takes `awake=True`, which also holds stby low and starts the ring from an initial condition on its three nodes (it runs at its period within three cycles). The ten-cycle run uses it. The lock bench still wakes at 2 ns and releases pfd_en 103 ns later. The design fix for relock after standby is the one finding 13 asks for.

# Loop bench over its time limit

The first loop bench ran the whole sequence in one transient: release from the preset point with a 1 ns phase error, 70 reference cycles, N from 16 to 17, then 100 more cycles, 3.5 us in all at a 25 ps maximum step. With every block as transistors (about 700 MOSFETs and 150 MIM capacitors) ngspice managed about 15 to 17 minutes of CPU for each microsecond, and all three corners were stopped at signoff's 60-minute limit. An earlier run of the same sequence at tt, with a smaller stand-in for the switched-capacitor filter, had taken 33 minutes and locked.

Two ngspice options helped only a little on a 0.4 us slice at tt: KLU cut the CPU time by 11% and a 50 ps maximum step by 19%. We kept the 25 ps step, because the static phase error is read to a few picoseconds, and took KLU.

The bench now runs two transients at once, each on one thread: the phase run (release with the 1 ns error, 70 cycles) and the divide run (release in phase at N = 16, N to 17 five cycles later, 100 more cycles). Its wall time is that of the longer run. The limit is set to 100 minutes, over the 30 minutes the specification aims at, so the split form of the loop bench (behavioural oscillator and dividers fitted at the corner, and ten cycles on transistors) is the next step.

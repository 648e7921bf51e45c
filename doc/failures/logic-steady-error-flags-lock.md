# A loop with a 150 ps static error flags lock while it settles

The first steady_phase_error case put a 0.375 uA leak on vctrl (150 ps of up current at 50 uA each period) and let the plant acquire from preset as in a cold lock, at N = 16 on the tt 125 °C parameter set. The error started as a 1.1 ns lead, because band 3 runs at 847 MHz at the preset level, and it crossed zero on its way to 150 ps. It stayed inside the 100 ps window for more than 20 periods on the way, so locked rose about 7.8 us after reset (a development run of the plant, not kept). The logic did what it should, because the loop really was inside the window for more than 20 periods.

So the case now starts the loop at its balance. The band the search picks is scaled to run exactly at the target at the preset level, and the plant's divider starts 150 ps late, so the one-sided pump time stays between 149.1 and 170.1 ps from the release on and lock never shows (logic bench, signoff sim at tt). Note that a loop whose static error sits just outside the window can still flag lock while it acquires.

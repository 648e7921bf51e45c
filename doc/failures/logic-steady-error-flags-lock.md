# A loop with a 150 ps static error flags lock while it settles

The first steady_phase_error case put a 0.375 uA leak on vctrl (150 ps of up current at 50 uA each period) and let the plant acquire from preset as in a cold lock, at N = 16 on the tt 125 °C parameter set. The error started as a 1.1 ns lead, because band 3 runs at 847 MHz at the preset level, and it crossed zero on its way to 150 ps. It stayed inside the 100 ps window for more than 20 periods on the way, so locked rose about 7.8 us after reset (a development run of the plant, not kept). The logic did what it should. The detector sees a loop that really is inside the window for 0.4 us, and it loses lock again 32 bad periods later.

So the case now starts the loop at its balance. The band the search picks is scaled to run exactly at the target at the preset level, and the plant's divider starts 150 ps late, so the one-sided pump time stays between 149.1 and 170.1 ps from the release on and lock never shows (logic bench, signoff sim at tt). A loop whose static error sits just outside the window can still flag lock once while it acquires, and then drop it. The static phase error row keeps the real error far inside the window.

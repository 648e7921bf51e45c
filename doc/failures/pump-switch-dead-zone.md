# Pump switches with a mid-rail gap

The first cut built every pump switch from nfet_01v8 (W = 10 um) beside pfet_01v8 (W = 20 um), both at minimum length. At ss, 1.71 V and -40 C the pair has a gap in the middle of the range. The NMOS half needs its source under about 0.8 V, and the PMOS half needs its source above about 1.05 V. The up switch dropped 257 mV at 41 uA with vctrl at 0.85 V, and the down switch 260 mV at 1.1 V. The mismatch still passed (0.17%), because the drops match, but at 100 uA the drop would take the up source out of saturation near mid-rail.

We moved the PMOS half of every switch (up, down, steering, replica, preset) to pfet_01v8_lvt, W = 20 um at its minimum length of 0.35 um. The worst drop at ss and -40 C is now 52 mV at 41 uA, and no corner shows a gap.

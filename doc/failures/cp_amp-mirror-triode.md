# The clamp op-amp's mirror sat in triode

In cp_amp, M1 and M2 of the folded-cascode mirror had 95 to 180 mV across them against a saturation voltage of 150 to 570 mV at ss, 1.71 V and -40 C, at ss_hot and at ff, 1.71 V and 125 C, with the PMOS sources XS1 and XS2 at the edge too (design review, finding 29). The clamps still held, but with eroded gain and input range.

M1 and M2 are now 16 by 1 um for a low saturation voltage, vcn sits higher from a longer diode, and the PMOS bias line runs at half density with low-Vt cascodes, so the sources keep their headroom. In the pump bench at code 1 (`signoff sim`, commit b3dacc0, schematic) op-amp A's gain rose from 71.7 to 90.3 dB at tt and -40 C, and it reads 81 to 92 dB at both temperature ends of every corner. The pump bench does not print each device's saturation margin yet (signoff/pending, pump_codes).

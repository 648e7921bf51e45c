# The standby bench's filter fit at mid-rail when slow and cold

The standby bench takes the loop filter's R, C1 and C2 from the model bench's fit, only to share the standby leakage between vctrl and C1. It first fitted at 0.875 V. After vref's capacitors were doubled for op-amp A's larger inputs, the fit with ref low missed its 5% residual by 5.5% at ss, 1.71 V and -40 C, and the bench stopped there (clean-clone CI run of 6116cd9, which we then cut short for a cell left out of the pump bench's list). With ref low the sampling switch is closed, so the 190 fF sampling capacitor hangs on vctrl through the switch's resistance, which is highest at mid-rail when slow and cold and which the fit's three elements leave out.

The bench now fits at 0.45 V, where the switch's NMOS half conducts best. There the rows read 0.48 and 0.69 mV at ss and -40 C and 0.95 and 0.92 mV at ff and 125 C (`signoff sim` of the standby bench at 6116cd9 with the change, schematic). The model bench fits at its own lock level and passed at every corner in that CI run.

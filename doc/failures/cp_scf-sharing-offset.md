# Switched-capacitor filter settles 4.4 mV above vctrl

The first filter had a half-size dummy only on the vref side of the sharing switch, and vref settled 4.4 mV above vctrl at tt. When the sharing switch turns on, its channel charge comes from vref and the sampling capacitor together, mostly from vref. When it turns off, half goes back to the sampling capacitor, which then reconnects to vctrl and loses it. The dummy on vref takes and returns its own charge within the period, so it cannot correct that. A second half-size dummy on the sampling-capacitor side fixes it, and the offset is now under 0.5 mV at every corner and control voltage.

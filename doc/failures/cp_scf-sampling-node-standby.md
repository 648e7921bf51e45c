# Sampling capacitor far from vref after a long standby

In standby both phases of the switched-capacitor filter were off, so the 100 fF sampling capacitor floated and leaked away from vref. At the first phase 1 after a wake it then shared its charge with vctrl. In the model bench's wake run at tt (schematic, before this change) the sampling node started at 0.900 V with vref at 0.969 V. The design review (finding 25) gives 0.43 V and a 27 mV kick on vctrl for the standby operating point it read.

Phase 2 now stays on through standby, so the sampling capacitor rests on vref, and at the wake it meets vctrl at its held level. Phase 1 still waits for phase 2's switch drive to fall, so the phases cannot overlap at the wake. The gate for phase 2 became an OR of standby with the running phase, with its NMOS stack widened to keep the falling edge. The model bench now prints wake_sample_offset_mv, which is 0.0 mV at tt, ss_hot and ff_cold.

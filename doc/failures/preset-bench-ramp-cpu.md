# Preset bench slow with a 10 us supply ramp

The first preset bench with a 10 us ramp ran the reference from t = 0, as the 100 ns ramp had. The bench then took 93 CPU s at tt against 18 s before (`signoff sim`, preset bench, tt, schematic). The reference's 500 edges during the ramp cost the time, and the figures hardly depend on them. The PFD is held in reset, and preset does not start until 50 cycles after reset.

The reference now starts at reset. Its nine runs (three corners at their own temperature and at both ends, two at once) take 26 to 34 CPU s each, of which about 3 s go to the operating point that gives icp_ref's settled value. Against the run with the reference on through the ramp, the preset errors at tt moved by under 0.02 mV.

# Bias output mirrors at the edge of saturation

The first cut used NMOS mirror units of W = 4 um, L = 2 um at 10 uA. At ss, 1.71 V and 125 C the iamp_ref current fell by 4% between 0.3 V and 0.2 V and rose 1.4% from 0.3 V to 0.4 V, so a drain at 0.3 V sat right on the knee. We doubled every unit on the nb line and the pump-current mirror to W = 8 um (1.25 uA/um) and shortened the core resistor to keep 10 uA. The output now loses about 7% of its current between 1.2 V and 0.3 V, which is channel-length modulation over the whole range rather than a knee.

The same first cut left the tail of the pump-current amplifier with 0.15 V at tt, because its input pair sat in moderate inversion at 0.8 V input. Input devices of W = 10 um, L = 0.5 um put the pair in weak inversion and give the tail 0.19 V at tt.

# Lowest band too fast at ff, 1.89 V and 125 °C

The range rows now run at both ends of the temperature range at each corner's process and supply. At ff and 125 °C the ring bench put the bottom of band 7 at 659.4 MHz, over the 600 MHz limit, where ff at -40 °C gave 554.6 MHz. The floor current was 7.7 times ivco_ref, and the beta multiplier's current grows by about half from cold to hot, so the floor sets the bottom of the band when hot.

Attempt 1 scaled the floor mirror down (ring bench on the schematic, ff_cold process and supply at 125 °C, and ss_hot process and supply at -40 °C).

| Floor mirror width | Floor at 10 uA | Band 7 at 0.45 V, ff 125 °C | Band 0 at 1.3 V, ss -40 °C |
|---|---|---|---|
| 7.7 um (as built) | 77 uA | 659.4 MHz | 949 MHz (design review) |
| 5.5 um | 55 uA | 599.9 MHz | not run |
| 4.5 um | 45 uA | 556.5 MHz | 880.9 MHz |

The floor is a large share of the ring current at the top of the control range too, so a smaller floor lowers band 0 at ss and -40 °C below 900 MHz before it gives band 7 any margin at ff and 125 °C. We kept the 7.7 um mirror.

Attempt 2 drops part of the floor in band 7 only. The floor mirror is split into 4.5 um, always on, and 3.2 um behind a PMOS switch that therm7 opens, so bands 0 to 6 keep 77 uA and band 7 gets 45 uA (both at 10 uA of ivco_ref). In the same change every ring node got an estimated 5 fF of wire and every bank node 1 fF. The wire alone took band 0 at ss and -40 °C down to 811.9 MHz, because the bank nodes add their share through each group's unit capacitors even with the switches open. We took about the same capacitance out of the fixed base (3.5 by 3.5 um down to 2.7 by 2.7 um), so the fixed capacitance and the bank ratio stay as designed. Each line is the ring bench (signoff sim, ring) on the schematic at the two corners that bound the range.

| Design | Band 7 at 0.45 V, ff 125 °C | Band 0 at 1.3 V, ss -40 °C | Smallest overlap, ff 125 °C |
|---|---|---|---|
| as built, ring bench of this change | 659.2 MHz | 956.3 MHz | 42.8% |
| wire loads added | 625.7 MHz | 811.9 MHz | 59.0% |
| wire loads, 2.7 um base, 45 uA floor in band 7 | 581.9 MHz | 985.2 MHz | 39.2% |

Band 7 now meets range_low with 3% to spare, and range_high keeps its margin. Band 7's average gain over 0.45 to 1.3 V rises from 329 MHz/V in band 6 to 371 MHz/V at ff and 125 °C (206 to 220 MHz/V at ss and -40 °C), because a smaller floor lowers the bottom of the band more than its top.

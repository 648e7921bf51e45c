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

Attempt 3 tried the other way out, the whole 77 uA floor in every band and a deeper last bank step, with group 7 grown from 7 to 15 units on each stage and its switch from 3.5 to 7.5 um. It also meets the three rows, but with less margin everywhere (ring bench on the schematic).

| Design | Band 7 at 0.45 V, ff 125 °C | Band 0 at 1.3 V, ss -40 °C | Smallest overlap, ff 125 °C |
|---|---|---|---|
| attempt 2 | 581.9 MHz | 985.2 MHz | 39.2% |
| attempt 3 | 586.4 MHz | 933.4 MHz | 15.4% |

The deeper group puts its larger switch and open-switch share on every ring node in band 0 too, and the step from band 6 to band 7 grows to about 22%, so the two bands barely overlap at ff and 125 °C. We kept attempt 2.

With attempt 2 the ring bench gives these figures on the schematic (signoff sim, ring, one run each, 385 CPU seconds for the six).

| Process and supply | Temperature | Lowest band at 0.45 V | Highest band at 1.3 V | Smallest overlap | CPU |
|---|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 242.0 MHz | 1407.1 MHz | 44.2% | 71 s |
| tt, 1.8 V | 125 °C | 363.5 MHz | 1467.6 MHz | 42.4% | 60 s |
| ss, 1.71 V | -40 °C | 144.7 MHz | 985.2 MHz | 49.0% | 75 s |
| ss, 1.71 V | 125 °C | 228.8 MHz | 1054.8 MHz | 46.1% | 60 s |
| ff, 1.89 V | -40 °C | 412.7 MHz | 2017.2 MHz | 39.8% | 67 s |
| ff, 1.89 V | 125 °C | 581.9 MHz | 2025.1 MHz | 39.2% | 52 s |

At the four crossings of benches/crossings.py the same design gives 504.2 MHz at the bottom for ff at 1.71 V and 125 °C, and 985.2 MHz at the top for ss at 1.71 V and -40 °C, with overlaps of 44.7 to 56.2%.


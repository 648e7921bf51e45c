# Lowest band too fast at ff, 1.89 V and 125 °C

The range rows now run at both ends of the temperature range at each corner's process and supply. At ff and 125 °C the ring bench puts the bottom of band 7 at 659.4 MHz, over the 600 MHz limit, where ff at -40 °C gives 554.6 MHz. The floor current is 7.7 times ivco_ref, and the beta multiplier's current grows by about half from cold to hot, so the floor sets the bottom of the band when hot.

Attempt 1 scaled the floor mirror down (ring bench on the schematic, ff_cold process and supply at 125 °C, and ss_hot process and supply at -40 °C).

| Floor mirror width | Floor at 10 uA | Band 7 at 0.45 V, ff 125 °C | Band 0 at 1.3 V, ss -40 °C |
|---|---|---|---|
| 7.7 um (as built) | 77 uA | 659.4 MHz | 949 MHz (design review) |
| 5.5 um | 55 uA | 599.9 MHz | not run |
| 4.5 um | 45 uA | 556.5 MHz | 880.9 MHz |

The floor is a large share of the ring current at the top of the control range too, so a smaller floor lowers band 0 at ss and -40 °C below 900 MHz before it gives band 7 any margin at ff and 125 °C. We kept the 7.7 um mirror. The next attempts are a floor current that does not grow hot (from a resistor-defined current rather than the beta multiplier) or a deeper bank step that lowers band 7 without moving band 0. Row range_low stays in signoff/pending with 659.4 MHz.

# Jitter over the limit from the ring's starve rails

The jitter estimate at tt (benches/jitter_estimate.py, schematic, N = 16, band 3 at 0.862 V) gives 25.6 ps rms from 10 kHz to 25 MHz against the 12 ps limit. The ring's own devices, the pump, the filter resistor and the assumed reference and divider noise together give about 4 ps. The rest, 25.3 ps, is the ring's frequency noise from the noise on its starve rails pbias and nbias.

The rails move the ring fast. At tt the estimate reads -1118 MHz/V from pbias and 1815 MHz/V from nbias, and the rails carry the noise of every device that sets the starve current. The bias deck of that run, rerun at three frequencies with ngspice's noise summary, lists the largest parts of the ring's frequency noise in Hz/√Hz.

| Device | 100 kHz | 10 MHz |
|---|---|---|
| bias core_n1 (beta multiplier) | 198 | 65 |
| vco nbias_d (flicker) | 166 | 28 |
| vco nfloor_m (floor sink) | 121 | 22 |
| bias ivco (ivco_ref mirror) | 97 | 46 |
| vco nfloor_d (floor diode) | 93 | 17 |
| bias core_pm, core_pd | 73, 69 | 34, 34 |
| total | 347 | 111 |

The floor current is 7.7 times ivco_ref, so the beta multiplier's noise reaches pbias gained up by 7.7, and the floor and nbias diodes are small devices with a high flicker corner. The loop crosses over at 3.4 MHz with the ring's measured Kvco of 473 MHz/V, so the rail noise from a few hundred kHz to 25 MHz passes almost unshaped.

No attempt is recorded yet. The fixes to try are an RC filter on the floor mirror's gate, so the beta multiplier's noise stops below the band, larger floor and nbias diodes for less flicker, and a smaller floor share of the ring current, which the range rows limit (doc/failures/vco-range-fast-hot.md). Row jitter stays in signoff/pending with 25.6 ps at tt.

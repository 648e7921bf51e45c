# Jitter over the limit from the ring's starve rails

The jitter estimate at tt (`benches/jitter_estimate.py tt`, schematic, N = 16, band 3 at 0.8499 V where the ring runs at 800.0 MHz) gives 33.9 ps rms from 10 kHz to 25 MHz against the 12 ps limit, with the filter as drawn in circuits/lpf.spice. The ring's own devices, the pump, the filter resistor and the assumed reference and divider noise together give 4.7 ps. The rest, 33.5 ps, is the ring's frequency noise from the noise on its starve rails pbias and nbias.

The rails move the ring fast. That run reads -1256 MHz/V from pbias and 1866 MHz/V from nbias, and the rails carry the noise of every device that sets the starve current. Its bias deck, rerun at three frequencies with ngspice's noise summary, lists the largest parts of the ring's frequency noise in Hz/√Hz.

| Device | 100 kHz | 10 MHz |
|---|---|---|
| bias core_n1 (beta multiplier) | 214 | 69 |
| vco nbias_d (flicker) | 171 | 28 |
| vco nfloor_m (floor sink) | 131 | 24 |
| bias ivco (ivco_ref mirror) | 105 | 50 |
| vco nfloor_d (floor diode) | 101 | 18 |
| bias core_pm, core_pd | 79, 75 | 36, 36 |
| total | 371 | 119 |

The floor current is 7.7 times ivco_ref, so the beta multiplier's noise reaches pbias gained up by 7.7, and the floor and nbias diodes are small devices with a high flicker corner. With the ring's measured Kvco of 474.5 MHz/V the loop crosses over at 2.2 MHz, so the rail noise from a few hundred kHz to 25 MHz passes almost unshaped.

The rail gains, read through the ISF, give a Kvco of 530.4 MHz/V where two free runs give 474.5, so the rail share may read about 12% high. That does not bring the row near the limit.

The same runner at the other corners keeps the drawn filter and the nominal Icp of impelo/model.py, as the tt run does, with each corner's own band, vctrl and Kvco.

| Corner | Band, vctrl (V) | Kvco (MHz/V) | Rail noise (ps) | Total (ps) | Estimate CPU (s) |
|---|---|---|---|---|---|
| tt | 3, 0.8499 | 474.5 | 33.5 | 33.9 | 61.9 |
| ss_hot | 1, 0.9577 | 331.2 | 15.1 | 16.0 | 56.3 |
| ff_cold | 6, 0.9017 | 613.3 | 47.8 | 48.0 | 85.0 |

No attempt is recorded yet. The fixes to try are an RC filter on the floor mirror's gate, so the beta multiplier's noise stops below the band, larger floor and nbias diodes for less flicker, and a smaller floor share of the ring current, which the range rows limit (doc/failures/vco-range-fast-hot.md). Row jitter stays in signoff/pending with 48.0 ps at ff_cold.

# The first oscillator window fell in the ring's wake

The benches that start the loop at a preset point (power, lock, drift, loop, relock and the jitter estimate) find their band and control level from oscillator runs in impelo/closedloop.py. Each run wakes the ring, its bias, prescaler and buffer from standby at 2 ns, then steps the band or vctrl once every 30 ns and reads the frequency in the second half of each step. At the slow, cold crossing of `make crossings` (ss, 1.71 V, -40 °C, high R and C) every band runs below 900 MHz at mid-rail, so the power bench takes band 0, finds 900 MHz above its three points around mid-rail and falls back to the whole curve from 0.45 to 1.3 V. At commit 1375d60 it then stopped with "band 0 curve is not monotonic".

The circuit is sound there. The three points around mid-rail rose as they should (643.1, 709.4 and 777.2 MHz at 0.775, 0.875 and 0.975 V in a diagnosis run with the windows of 1375d60), and band 0 reaches 962 MHz at 1.3 V. In our runs the converter's NMOS was in saturation (7.7 to 22.5 uA from 0.775 to 0.975 V), the three plates we saved swung between 0.385 and 1.832 V so no switch junction turned on, and the ring ran at its fundamental, near the ring bench's 560.9 MHz at 0.45 V.

Two things met at the first two points of the whole curve. The converter turns on near 0.6 V at this crossing, so from 0.45 to 0.544 V band 0 runs on the floor current and rises by only about 1.2 MHz. And after the wake the bank's off plates settle through their keepers for about 80 ns, while band 0 slows by 0.7%. The first window was read 23 to 38 ns after the wake, so 0.45 V read 0.74 MHz above 0.544 V. We held band 0 at 0.45 V for 400 ns after the wake (diagnosis runs of the preset oscillator deck of 1375d60, on the cells of 1375d60 and of dc438ab, schematic). pbias, nbias and the floor filter were steady from 20 ns on, while the plates and the frequency settled together.

| Band 0 at 0.45 V, slow, cold crossing | 20 to 35 ns | 50 to 65 ns | 80 to 95 ns | 380 to 395 ns |
|---|---|---|---|---|
| Schematic at 1375d60, keepers on the plates (MHz) | 563.3 | 559.7 | 559.4 | 559.4 |
| Schematic at dc438ab, floating plates (MHz) | 548.3 | 549.2 | 549.6 | 550.6 |

The floating plates of dc438ab crept the other way, so its floor points rose and the power bench passed there.

From commit b1ff119 the first window of every oscillator run opens at 70 ns, so the half it reads starts 83 ns after the wake. Each run grows by 60 ns (the band search from 250 to 310 ns, three points from 100 to 160 ns and the whole curve from 310 to 370 ns).

| Run, slow, cold crossing, schematic | Band 0 at 0.45 V | at 0.544 V | Result | CPU (s) |
|---|---|---|---|---|
| power, 1375d60 | 561.66 MHz | 560.92 MHz | band 0 curve is not monotonic | 119 |
| power, b1ff119 | 559.52 MHz | 560.68 MHz | band 0 at 1.177 V, 901.0 MHz, 3.950 mW | 332 |

The ring bench does not use these runs. At the same crossing it gave range_low 124.6 MHz, range_high 965.3 MHz and band_overlap 50.1% at both commits (schematic). At tt, `signoff sim` at b1ff119 gave the ring's rows as the CI run of c7bf2e1 did (341.1 MHz, 1380.1 MHz and 30.8%), and the power bench 4.693 mW as in that run, in band 2 at 0.822 V (schematic).

We did not rerun the other crossings or the other benches that take a preset point. The model bench ramps its curves in its own deck from 10 ns and is unchanged.
The ring bench's point decks start awake and read cycles 4 to 14, and we have not checked whether the plates still settle there. At this crossing range_high keeps 7% of margin.

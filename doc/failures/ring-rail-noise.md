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

## Attempts

Every figure below comes from `benches/jitter_estimate.py CORNER` on the schematic at N = 16 and 800 MHz, with the drawn filter. The locked points had moved with other changes to the loop since the table above, so we first reran the runner on the design as it stood.

| Run | tt band, vctrl (V) | tt Kvco (MHz/V) | tt (ps) | ff_cold band, vctrl (V) | ff_cold Kvco (MHz/V) | ff_cold (ps) |
|---|---|---|---|---|---|---|
| before the attempts | 3, 0.8070 | 498.5 | 30.2 | 6, 0.8286 | 616.3 | 47.2 |
| attempt 1 | 3, 0.8112 | 505.5 | 17.4 | 5, 0.7505 | 672.0 | 22.1 |
| attempt 2 | 3, 0.8508 | 513.7 | 13.9 | 5, 0.7952 | 715.0 | 17.2 |
| attempt 3, core alone | 3, 0.8486 | 512.6 | 10.5 | 5, 0.7551 | 655.1 | 12.9 |
| attempt 3 | 3, 0.8518 | 512.2 | 9.4 | 6, 0.9063 | 646.5 | 9.4 |

The runner at ss_hot on the design of attempt 3 gives 8.7 ps, at band 1 and 0.8544 V with 361.3 MHz/V.

Each estimate took 62 to 118 CPU seconds. In attempt 3 the ring's bias share is 8.0 ps at tt and 8.1 ps at ff_cold, and the ring's own devices, the pump, the filter resistor and the assumed reference and divider give the rest. Before the attempts, the operating point of the tt bias deck puts 50.9 uA of the 64.8 uA in pbias through the floor sink and only 14.0 uA through the V-to-I device, so the floor is almost four fifths of the starve current at the locked point.

To choose each step we reran a finished estimate's bias deck with the changed cells and recombined its spectra, a few seconds a try. We then weighed each device's noise by the loop's high-pass and 1/f², from 100 kHz to 30 MHz. These screening figures only pointed the way, and the table holds the full runs.

1. Floor filter. The floor carries no vctrl, so we put two RC sections between the floor diode and the floor sink's gate, each near 0.2 us (110 kOhm with 1.8 pF, then 440 kOhm with 0.45 pF so the second loads the first little). That keeps the noise of the beta multiplier, the ivco_ref mirror, the reference diode and the floor mirrors out of the band above the loop's crossover. The floor diode and sink grow from 1 by 1 um to 4 by 4 um, for a quarter of their flicker amplitude at the same density. We chose two short sections over one low pole because the sequencer waits 50 reference cycles for the bias and starts the first band trial 1.5 us after the supply. By their time constants two 0.2 us sections are within 0.5% by then, where one pole low enough for the same noise takes about 19 us. The floor's standby switch and pull-down go, so the diode and filter keep running in standby and the filter is settled at the wake. A switch in the sink's source stops the floor into pbias in standby, and a matching device that is always on sits under the diode. This costs the floor diode's current in standby, about 50 uA at tt. The sink is 7:8 of the diode, because the larger mirror lost the old one's drain-voltage difference and the floor rose 14% at tt. At 7:8 it reads 50.4 uA against 50.9 uA before (bias deck, tt). This brings tt to 17.4 ps and ff_cold to 22.1 ps, and it is kept.

   We first drew a pass switch between the diode and the filter to hold the capacitors in standby. An n switch there sat with its source at 1.24 V and barely conducted, so the screening read the pole far too low. A p switch conducted, but the preset search's runs start in standby and found the capacitors empty, and the band 7 curve at ff_cold was no longer monotonic. So we let the diode run instead.

2. nbias branch. The nbias diode was a sixth of a starve sink, so its flicker and the copy's noise reached the sinks gained by six. We drew nbias_d as one starve sink (24 by 0.5 um in four fingers) and the copy from pbias as one starve p device (48 by 0.5 um in six fingers). The branch then carries the ring's n current, six times what it did, so its own noise falls by the square root of six against that current. This brings tt to 13.9 ps and ff_cold to 17.2 ps, and it is kept.

3. Beta multiplier, ivco_ref mirror and more of both rails. After attempt 2 the weighted breakdown at tt still gave the beta multiplier and the ivco_ref mirror about 60% of the rail noise. Most of it sits from 0.5 to 2 MHz, where the floor filter's poles are too high and the loop does not yet suppress it, and lower poles would not settle before the first band trial. So we cut the noise at its source. The core runs at four times its current at the same densities (four units of each device and four core resistors in parallel), so nb and pb sit where they did and every 10 uA mirror keeps its size. The ivco_ref mirror is four units, 40 uA, and the oscillator's reference diode grows to 4.9 um so the floor stays where the bands were set. The relative noise of both falls by half. This alone brought tt to 10.5 ps and ff_cold to 12.9 ps. The breakdown at ff_cold then gave nbias_d 24%, the core's n diode 21%, pbias_d 17% and the floor sink 17%. So we also drew the nbias branch as two starve pairs and the floor mirror at 8 by 8 um, with the sink at 7 by 8 um.

   The first run of that failed. The preset search picked band 1 at tt, and the ring there ran at 893 MHz at 0.45 V. A free run at band 3 and 0.85 V gave 799.9 MHz, as the core-alone design did, so the steady state was right and the wake was wrong. The preset runs start in standby. Attempt 1's switch in the sink's source let the source rise in standby, and at the wake its fall pulled the sink's gate down through the gate capacitance, and the larger sink made that worse. The floor then took the filter's time to return. We now keep the sink's current flowing in standby and steer it to vdd, with its drain held near its running level, so the gate does not move. The switch in the source and its match under the diode go. Standby then carries the floor twice, about 100 uA at tt. This gives 9.4 ps at both tt and ff_cold, and it is kept.

## What the loop sees

None of the attempts touches the device that turns vctrl into current or its degeneration, so vctrl carries the same gate. The nbias node's pole moves up, as its diode's gm grows twelve times while its capacitance grows by about half. The pbias node now carries 124 um² of gate where it carried 80, so its pole, a few hundred MHz before, drops by about a third and stays two decades above the 2.2 MHz crossover. The floor filter sits outside the loop.

## Cost

From the tt operating points, the nbias branch now carries twelve times the current in pbias where it carried the same, about 0.75 mA more, and the bias cell draws 0.10 mW more (bias bench below). That is near 1.5 mW against a power row that read 2.710 mW of its 14 mW. The power bench at tt (`signoff sim signoff/impelo.toml power --corner tt`, schematic, 235 CPU s) now reads 4.403 mW, with the oscillator at 2.480 mW and the bias at 0.366 mW, against 1.050 and 0.209 mW in the power run the datasheet quotes. The pump's share also moved, from 0.665 to 0.762 mW, with a pump change made in the meantime. The bias bench (`benches/bias_bench.py`) at tt and ss_cold, against the same bench on the previous bias cell, gives the same pump reference current and mid-rail level. The start-up time at ss_cold goes from 1.62 to 1.74 us and stays 1.09 us at tt, and iamp_ref falls 2% at tt and 4% at ss_cold (10.18 against 10.40 uA, 6.81 against 7.12 uA).

## Ring rows

The ring bench on the design of attempt 3 keeps its rows (`signoff sim signoff/impelo.toml ring`, schematic).

| Corner | range_low (MHz) | range_high (MHz) | band_overlap (%) | CPU (s) |
|---|---|---|---|---|
| ff_cold at 125 C | 551.3 | 2029.8 | 30.4 | 81 |
| ss_hot at -40 C | 124.6 | 957.3 | 50.2 | 106 |

Before the attempts these read 581.9 MHz for range_low at ff_cold and 125 C and 985.2 MHz for range_high at ss_hot and -40 C. After attempt 2 they read 550.6 and 956.0 MHz, so the nbias branch drawn as starve pairs cost the top band about 29 MHz.

## Model bench

The model bench on the same design (`signoff sim signoff/impelo.toml model --corner C`, schematic blocks, then the model) gives these figures. Bandwidth is a row at tt only and phase margin is a stretch row.

| Corner | jitter_ps | lock_us | relock_us | phase_margin_deg | bandwidth_mhz | cpu_s |
|---|---|---|---|---|---|---|
| tt | 9.83 | 7.92 | 1.40 | 59.0 | 2.327 | 247 |
| ff_cold | 9.19 | 7.62 | 1.16 | 45.9 | 3.000 | 301 |
| ss_hot | 9.35 | 8.60 | 1.68 | 62.8 | 1.611 | 210 |

The jitter row is met at all three corners, where the model bench read 31.33 ps at tt before the attempts.

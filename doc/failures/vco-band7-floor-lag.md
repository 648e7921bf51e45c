# Band 7 ran on band 6's floor after a band write

The ring's floor current comes from a diode on ivco_ref and reaches its sink through two RC sections of about 0.2 us each, which keep the bias noise off the band. Band 7 takes part of the floor away so that it still reaches below 600 MHz at ff and 125 °C (doc/failures/vco-range-fast-hot.md). As first built, band 7 switched 32 of the diode's 77 uA off, so the change reached the sink only through the filter. For one to two microseconds after a write into band 7 the ring ran on band 6's floor. In the design review's runs at ff, 1.89 V and -40 °C band 7 read 549 MHz at 0.45 V right after a step from band 6, against 371 MHz held, so a 32-period search trial counted the old floor. The model bench's ramp and the preset point's bands run read band 7 the same way. At commit c7bf2e1 the model's band 7 curve gave 543.8 and 906.9 MHz at 0.45 and 1.3 V there, where the ring bench gave 370.5 and 816.2 MHz (the pending row band7_curves).

Switching off a second sink on the filtered gate would not do either. By the design review's estimate a sink stopped by a series switch drops its drain by about 0.9 V and its channel charge, some 45 fC, comes off the filtered gate, which is some 15% of the floor for the filter's 0.2 to 0.3 us.

## Fix

The floor diode now carries its 77 uA in every band, so the filtered gate and the keepers' bias taken from the diode never move with the band. The one 7 um sink is split in two on the same gate. The 5 um sink feeds pbias in every band and the 2 um sink feeds it in bands 0 to 6. In band 7 and in standby the second sink's drain is steered to a park diode of its own, a copy of pbias's lvt diode scaled to its current, as the floor sink already was in standby. Neither sink ever stops, so neither gate nor filter sees a step. A NOR of stby and therm7 drives the second sink's run switch, while therm7 and stby drive its two park switches directly.

The first split, 4.1 and 2.9 um, gave band 7 only 37.6 uA at ff and 125 °C against 45.9 uA as first built (operating points at 0.45 V), so band 7 fell to 477 MHz at 0.45 V and its overlap with band 6 to 20.2%. The old band 7 diode ran at 53 uA, not the 45 uA its comment gave. With 5 and 2 um band 7 gets 46.2 uA and the other bands 64.3 uA, as before within 1%.

## Runs

The ring bench now steps from band 6 into band 7 and back at 0.45 V, where the floor is the largest share of the ring's current. It reads the mean frequency over 32 reference periods from two periods after each write, as the search counts, against the band held (row band_step, at most 0.5%). These are `signoff sim` runs of the ring bench on the schematic, at commit 5ffdafe, one run each. The step run's time is its wall time on one thread.

| Process and supply | Temperature | Lowest band at 0.45 V | Highest band at 1.3 V | Smallest overlap | Band step, into 7 and back | Bench CPU / step run time |
|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 233.5 MHz | 1356.0 MHz | 60.0% | 0.00% and -0.02% | 266 / 142 s |
| tt, 1.8 V | 125 °C | 346.8 MHz | 1486.6 MHz | 34.1% | 0.04% and -0.01% | 294 / 173 s |
| ss, 1.71 V | -40 °C | 136.3 MHz | 947.4 MHz | 61.9% | -0.05% and -0.04% | 225 / 90 s |
| ss, 1.71 V | 125 °C | 219.1 MHz | 1070.2 MHz | 36.3% | 0.03% and -0.03% | 238 / 113 s |
| ff, 1.89 V | -40 °C | 408.3 MHz | 1965.2 MHz | 56.9% | 0.05% and 0.00% | 395 / 271 s |
| ff, 1.89 V | 125 °C | 553.8 MHz | 2052.0 MHz | 31.1% | 0.04% and -0.01% | 389 / 296 s |

The same step run on the first design at ff and 125 °C read +14.9% into band 7 and -8.8% back into band 6, and cost 253 CPU s. The whole ring bench there cost 93 s before the step run was added. The step run holds about 1.4 us of the ring at 50 steps a cycle and costs 90 to 296 CPU s a temperature end, about 18 CPU minutes over the six. On that first design KLU saved 7% of the step run (235 s), which we left out because KLU stopped the ring bench's operating point at ss and -40 °C before (doc/failures/ring-bench-klu.md), and twice the largest step saved 4% (242 s), because the error control sets most steps.

Cycle by cycle, the ring comes within 0.5% of its held frequency 6 to 12 ns after the write into band 7 and within 0.1% after 10 to 18 ns at every end. Back into band 6 it comes within 0.5% after 11 to 15 ns, and the last 0.1% takes 40 to 205 ns, the most at ss and -40 °C, as group 7's plate, now off, settles through its keeper.

The second sink is parked in standby too, so we reran the drift bench at tt and ss_hot (`signoff sim`, schematic, commit 02af72f). Row ring_drift read 3.3 ppm at tt and 6.0 ppm at ss_hot, against its 100 ppm, and ff_cold was not run.

## Curves read settled

The model bench's curve ramp now holds each band at the ramp's low end for 40 ns after its write, two reference periods as the search waits, and starts band 0's ramp 90 ns after the wake, once the off plates have settled through their keepers. The model's curves then agree with the ring bench within 0.6% at both ends of every band at all six temperature ends, against up to 47% in band 7 before. These runs took the model bench's curve deck alone on the cells of each ring run above (schematic, development runs outside signoff).

| Process and supply | Temperature | Worst band end against the ring bench | Band 7 at 0.45 and 1.3 V, model / ring | CPU of the curve run |
|---|---|---|---|---|
| tt, 1.8 V | -40 °C | 0.26% (band 0 at 0.45 V) | 233.2 and 513.6 / 233.5 and 512.9 MHz | 113 s |
| tt, 1.8 V | 125 °C | 0.21% (band 7 at 1.3 V) | 347.4 and 570.7 / 346.8 and 569.5 MHz | 114 s |
| ss, 1.71 V | -40 °C | 0.42% (band 0 at 0.45 V) | 136.1 and 320.5 / 136.3 and 320.1 MHz | 108 s |
| ss, 1.71 V | 125 °C | 0.17% (band 0 at 0.45 V) | 219.3 and 367.5 / 219.1 and 367.3 MHz | 103 s |
| ff, 1.89 V | -40 °C | 0.25% (band 0 at 1.3 V) | 409.0 and 837.7 / 408.3 and 836.0 MHz | 133 s |
| ff, 1.89 V | 125 °C | 0.59% (band 0 at 1.3 V) | 554.6 and 886.7 / 553.8 and 886.5 MHz | 124 s |

The preset point's bands run in impelo/closedloop.py is unchanged. It reads each band 15 to 30 ns after its write. With the fixed floor every band it read at mid-rail agreed with the model's settled curve at the same temperature end within 0.3% (development runs of its deck on the cells of the ring runs above, schematic).

| Process and supply | Temperature | Worst band | Band 7 at mid-rail, bands run / model curve | CPU |
|---|---|---|---|---|
| ff, 1.89 V | -40 °C | 0.08% (band 0) | 570.1 / 570.1 MHz | 76 s |
| ss, 1.71 V | -40 °C | 0.28% (band 0) | 200.8 / 201.2 MHz | 56 s |

Before the fix the design review's run of the same deck at ff, 1.89 V and -40 °C read band 7 at 687 MHz against 540 MHz held.

The model bench does not print its agreement with the ring bench. It has no held band ends of its own, and the ring bench's sixteen held runs would add 90 to 120 CPU s a temperature end to it.

# Loop crosses near 3.1 MHz with the first-cut filter

The first-cut filter (R 15.7 kOhm, C1 25.85 pF, C2 1.035 pF) was sized for 50 uA, 250 MHz/V and N = 15. The ring runs faster than that plan assumed: the loop bench measured 443 MHz/V near the N = 17 point at tt, and the pump gives 48.9 uA at code 1. With those, the model's margin function (impelo/model.py, `margin`, with its half-period hold) puts the crossing at N = 16 at 3.12 MHz with 54.6°, outside the 1.6 to 2.4 MHz the bandwidth row allows.

We kept Icp, because the pump's injected charge sets a static phase error that scales as 1/Icp, and re-sized the filter from the measured gain for a 2 MHz crossing at the peak of the filter's phase lead.

| Part | First cut | Now | Drawn as |
|---|---|---|---|
| R | 15.7 kOhm | 10.0 kOhm | 1.41 by 42.2 um, 10.00 kOhm at tt |
| C1 | 25.85 pF | 40.1 pF | twenty 31.5 um squares, 40.07 pF at tt |
| C2 | 1.035 pF | 1.6 pF | 1.43 pF drawn and 0.165 pF of estimated load on vctrl |

The drawn values come from ngspice on lpf alone at tt (the schematic). The loop bench at tt (`signoff sim`, schematic) fits the filter with every load on vctrl and measures the pump and the oscillator at the preset point. With its figures the margin function gives a crossing at N = 16 inside the row's range.

| Loop bench at tt | Value |
|---|---|
| R, C1, C2 | 9.989 kOhm, 40.12 pF, 1.667 pF |
| Icp up and down, code 1 | 48.98 uA, 49.04 uA |
| Oscillator gain at the preset point | 465.9 MHz/V |
| Crossing and margin, with the hold | 2.16 MHz, 59.6° |
| Margin without the hold | 67.3° |

The model gives these crossings at N = 16 with 443 MHz/V and 48.9 uA scaled by the gain spread between corners (0.58 of tt at ss_hot, design review finding 21, up to 1.4). That spread was set while Icp still moved 5% with the supply. The bandgap in the bias now holds Icp R within 0.7% over the supply at tt (doc/failures/bias-icp-supply.md), so the spread is if anything wide.

| Loop gain against tt | Crossing | Margin, with the hold | Margin, without the hold |
|---|---|---|---|
| 0.58 | 1.25 MHz | 61.0° | 65.5° |
| 1.0 | 2.06 MHz | 60.4° | 67.8° |
| 1.4 | 2.81 MHz | 56.6° | 66.7° |

The hold reads the margin low (design review finding 10 puts the exact sampled figure near 63° for the first cut, where the hold gives 54.6°), so the truth lies between the two columns. The bandwidth row itself waits for the model bench.

The lock bench at tt (`signoff sim`, the whole transistor loop on the schematic, 449 CPU seconds) locks with this filter. It starts from a 1123 ps error, overshoots to -194 ps 0.38 us after the release, and flags lock 1.18 us after the release, where the first cut flagged it at 0.96 us. The error then creeps back with the filter zero's slow tail (-55 ps when the run stops at 1.23 us), so the bench's phase_error_ps of -71.0 ps, the mean of the last 20 edges, is not yet the static error.

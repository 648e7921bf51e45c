# CPU cost of the loop, lock, drift, model and power benches

In the clean-clone CI run of f880b3e (the circuits of a5c47f2, schematic) these benches took about 177 CPU minutes together. The loop bench took 547 to 770 s a run over six runs, lock 986 to 1092 s over three corners, drift 561 to 930 s, model 334 to 431 s and power 303 s. We looked for savings that keep every figure within a small part of its row's margin.

## Where the time goes

We reran decks from that CI run on their own with ngspice's `rusage all`, at tt and one thread. CPU seconds below come from a machine that other work shared, so we compare Newton iterations and time points as well, which do not depend on the load.

| Deck | What sets its cost |
|---|---|
| lock run, whole loop, 4465 equations | the 25 ps step limit, with steps of 21.7 ps on average, 4.2 iterations a point and 72% of the time in device load |
| preset point, bands and curve runs | the 20 ps step limit, with steps of 18.3 to 18.5 ps on average and 4.1 iterations a point |
| drift wake runs | the held step of 30 a ring cycle, with 4.7 iterations a point |
| loop settling runs, split loop at reltol 1e-4 | the truncation check, with steps of 54 ps on average against the 200 ps limit and a fifth of all points rejected |
| model bench | curves (about 60 to 100 s), the kick run (48 s), the frozen noise points (39 s) and the wake run (28 s) |

A `signoff sim` run of the loop bench at tt and -40 C took 555 CPU s, 161 s of them on the preset point, 27 s on the blocks and 366 s on its two settling runs, with the figures of the CI run to the last digit. In the settling runs the pause at every period, with its `meas` lines, costs about 7%. The phase run of tt and -40 C took 102.7 CPU s with its pauses and 95.8 s as one transient to the same end. Each `meas` costs 0.1 to 0.2 s on vectors that long, and starting it later with `td` does not make it cheaper.

Tolerances hardly change the iterations a point. On the drift deck reltol 1e-2, 3e-3 and 1e-4 gave 4.45 to 4.7 iterations a point, as 1e-3 does. So where the step limit sets the steps, only a longer step or fewer devices saves time.

## Trials

All on the schematic of a5c47f2. A slice is the CI deck cut to its first 0.3 us (lock and loop) or 0.6 us (drift).

| Deck | Change | Cost | Figures | Kept |
|---|---|---|---|---|
| power run | 50 ps step limit for 25 ps | 50236 against 66380 iterations and a bench run of 192 against 305 CPU s at tt, but 91701 against 75527 iterations and a deck of 214 against 176 CPU s at ff_cold | total_mw 4.712 against 4.702 at tt, 5.539 against 5.515 at ff_cold, of a 9.3 mW margin | yes, since the power row runs at tt alone |
| power run | 35 ps step limit | tt 57143 iterations, ff_cold 78518 | | no, the 50 ps step saves more at tt |
| drift wake runs | 24 held steps a cycle for 30 | a fifth fewer points | band 3 at tt -4.6 against -1.2 ppm, band 6 at ff_cold 12.2 against -0.1 ppm, band 0 within 0.9 ppm | no, 12% of the margin at ff_cold |
| drift wake runs | 27 held steps a cycle | a tenth fewer points | band 6 at ff_cold -1.6 against -0.1 ppm, but band 3 at tt -6.8 against -1.2 ppm, further off than with 24 steps | no, the error does not shrink steadily towards 30 steps |
| drift slice | abstol 1e-10 and vntol 1e-5 | 2% fewer iterations | | no |
| every deck | `option bypass=1` | lock slice 38%, settling run slice 52% and curve run 28% less analysis time | curve frequencies move by up to 0.18%, the drift deck's frequency by 0.28%, the settling run's edges by up to 0.87 ns in the step and 47 to 79 ps at its end | no |
| settling run slice | trtol 14 | 17% fewer iterations | edges up to 12.6 ps apart during the step, 1 to 3 ps at the end | no |
| settling run slice | chgtol 1e-13 | 41% fewer iterations | edges up to 19 ps apart, 5 to 12 ps at the end | no |
| settling runs | chgtol 3e-14 | slice 21% fewer iterations, whole runs a fifth to a quarter fewer points, 238 against 366 CPU s at tt and -40 C | loop bench at tt and -40 C gives phase_error 10.32 against 9.47 ps, where phase_error_typical_share has 1.53 ps of margin, and the same settle and overshoot errors | no |
| settling run slice | abstol 1e-10 and vntol 1e-5 | 3.5% fewer iterations | edges within 0.5 ps | no, too small to pay for a rerun of every figure |
| lock slice | reltol 2e-3, trtol 14, a 30 ps step limit, chgtol 3e-14 or 1e-13 | 5 to 10% fewer iterations | edges 5 to 16 ps apart after release, 34 to 68 ps with the 30 ps step | no, not worth a whole lock run |
| curve run of the preset point | 25 ps step limit | 12% fewer iterations | frequencies move by up to 0.05% | no, the deck is in closedloop.py, which other benches share |
| model's frozen noise points | rshunt 1e12 | none | | no, their operating points need no gmin stepping |
| pump and filter decks | a save list of the measured vectors | none within the timing noise | the same | no |

The lock bench reads lock.locked, which needs every edge after the flag inside the window, so the 22 periods it runs after the flag are read by the row itself. The settling runs' own length is set by their settling test and cannot be cut.

## What this leaves

The power run's longer step is the only saving kept, about 110 CPU s of CI's one power run. The rest of the time is set by the step limits the ring needs, by the held drift step and by reltol 1e-4 in the loop's settling runs, and every option that cut these moved a figure by more than a small part of its margin. The tightest are phase_error_typical_share at tt (9.47 ps of 11) and model_overshoot at ss_hot and 125 C (19.9% of 20).

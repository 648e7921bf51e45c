# The range deck's cost and its settling

The range row's deck runs the PFD, the pump and its filter at reltol 1e-4 through 22 points, each from the last one's state, and a period costs about 1.2 CPU s. With 50 periods a step of vctrl it took about 1050 s a run (ss, 1.71 V and -40 C, 4e6d962), where the CI budget's estimate had allowed about 15 CPU minutes for all six runs.

We tried three savings, in development runs on the schematic.

| Trial | Result |
|---|---|
| save only the vectors the deck measures | 87 s against 95 s for the same mismatch sample deck, with the same figures to the last digit |
| vref tied to the forced vctrl for the first two periods of a step, with 24 periods a step and 28 a long step | at ss, 1.71 V and -40 C the point at 1.05 V still moved 0.58 ps between its windows, and at tt and -40 C the point at 0.875 V and code 0 moved 1.91 ps after its long step |
| 50 periods a step with windows of 4 periods | at tt and -40 C two settled points moved 0.72 and 1.87 ps between windows, where the rest agreed within 0.3 ps |

The deck keeps the narrow save list and the tie, which starts each step's vref at vctrl and then lets it run on its own filter, and keeps 50 and 60 periods a step. Each window now holds 8 periods, which averages the scatter of single windows, and code 0 is entered only by a change of code, because after a long step at code 0 the replica loop settles slowest. A run at ff, 1.89 V and 125 C took 1190 CPU s (6e8b009).

At ss, 1.71 V and -40 C the last point (0.45 V, code 0) still moved 1.96 ps after 40 periods, so a point may fail to settle. The range row and op-amp A's offset therefore run in a bench of their own, pump_range, so that such a point leaves the pump bench's mismatch and filter rows standing.

## Where a period's time goes

The last CI run (a5c47f2) spent about 170 CPU minutes on pump_range, against about 35 to 40 that the 300-minute budget leaves it. We measured the deck with `rusage all` in development runs of a5c47f2's circuits (schematic, four runs at once on this machine, so CPU seconds here run about a third below CI's).

| Whole range at tt and 125 C | Figure |
|---|---|
| CPU | 869 s for 1004 periods |
| accepted and rejected time steps | 182168 and 63851 |
| Newton iterations | 988092, about 4 a time step |
| matrix load, factor and solve | 637, 123 and 39 s |

A period holds about 181 accepted steps. About 100 fall within 1.5 ns after ref's rising edge (the PFD's pulses and reset, and the filter's phase 1 ending) and about 60 within 1.5 ns after its falling edge (the filter's phases), and the rest of the period takes about one a nanosecond. Device evaluation is three quarters of the time, so the cost follows the step count and the transistors, and neither depends on what the deck measures. The other corners' whole runs took 903 s (tt, -40 C), 919 s (ss, 1.71 V, -40 C) and 891 s (ff, 1.89 V, -40 C).

## Savings tried

Most trials ran a short deck of the three offset points at tt and 125 C (20, 16 and 16 periods), which at reltol 1e-4 takes 9422 accepted steps and 43 s and reads the settled middle point at +12.08 ps (-0.566 fC a period). Development decks of a5c47f2's circuits, schematic.

| Trial | Result |
|---|---|
| reltol 1e-3 over the whole run | 4060 steps and 22 s, the middle point at -19.23 ps |
| reltol 1e-3 through each point's settling and 1e-4 over its windows, by `stop`, `option reltol` and `resume` | 4072 steps and the figures of reltol 1e-3. By ngspice's source, `option` sets the circuit's default options, and a transient keeps the copy it started with through every resume. snsave and snload carry that copy along too, so we found no way in the control language to change the tolerance of a running transient |
| reltol 1e-3 with trtol 0.7 | 9410 steps and the middle point at +11.97 ps, so the truncation error test sets the steps, not Newton's |
| chgtol 1e-13 | 4648 steps and 25 s, the middle point at +10.00 ps (0.10 fC a period off) |
| abstol 1e-10 | 9422 steps, no saving |
| itl4 40 | the same iterations, so no step is rejected for Newton |
| bypass 1 | 36 s, the middle point at +6.39 ps |
| method gear | 12558 steps and 51 s, the middle point at +12.57 ps |
| ideal sources on pfd_en, stby and preset in place of their drivers | the same 9422 steps, figures within 0.01 ps |
| a stop and a resume every 2 periods, with nothing changed | 9504 steps, and the figures moved by 0.23 to 0.41 ps (0.02 fC a period). We have not found why |
| each point ended once its two windows agree within 0.05 ps and 0.01 mV, checked every 2 periods, at most its present count (whole range, tt and 125 C) | 870 of 1004 periods and 799 s against 869 s, and 6 of 22 points more than 0.3 ps off the present deck (worst 0.85 ps at 1.3 V and code 0). The stops move the figures as above, and a point that ends early hands the next one another state. Worked on the present deck's traces the same test would have saved 6% of the periods at ss, 1.71 V and -40 C, 15% at tt and -40 C, 16% at tt and 125 C and 22% at ff, 1.89 V and -40 C, because settled windows there scatter by up to 0.45 ps |
| vref tied for 6 periods at a step in place of 2 (whole range at tt and 125 C, tt and -40 C, ss and -40 C) | settled figures within 0.18, 0.34 and 0.52 ps of the 2-period tie. It shortens the long steps at tt, but saves nothing unless points end early |

The order of the offset points is the one change we kept. They now run +5, 0 and -5 mV, two steps of 5 mV in place of a jump of 10 mV. At mismatch seed 6 at tt the -5 mV point then moved 0.15 ps between its windows after 33 periods, where it moved 0.31 ps entered from 0 mV, and the three figures agree within 0.02 ps. In the range run at tt and 125 C they agree within 0.07 ps and the points after them read the same.

A change into code 0 now runs 60 periods in place of 40. At ss, 1.71 V and -40 C the last point (0.45 V, code 0, entered from code 2) moved 1.96 ps between its windows after 40 periods and 0.00 ps after 60, and the point at 1.3 V and code 0 moved 0.33 and 0.01 ps. That adds 60 periods to a range run. At tt and -40 C the three code 0 points moved by 0.45 ps at most, toward their settled levels.

These are the bench's own runs by signoff sim, schematic, at the commit each row names.

| Run | Commit | Worst point | CPU s |
|---|---|---|---|
| tt, -40 C | 5425375 | 13.96 ps (0.45 V, code 0) | 1024 |
| tt, -40 C | 1ff3858 | 14.17 ps (0.45 V, code 0) | 1133 |
| tt, 125 C | 5425375 | 38.94 ps (0.45 V, code 0) | 926 |
| ss_hot, -40 C | 5425375 | does not settle, 0.45 V and code 0 moved 1.96 ps after 40 periods | not printed |
| ss_hot, -40 C | 1ff3858 | -36.26 ps (1.3 V, code 0) | 1079 |
| ff_cold, -40 C | 5425375 | 111.95 ps (1.3 V, code 0) | 1032 |
| samples 1 to 7, tt | 5425375 | offset_phase_error_ps 2.55 to 13.72 (sample 6) | 104 to 126 each |

Sample 6 now settles, its -5 mV point moving 0.02 ps between windows where the CI run at a5c47f2 saw 0.66 ps. The tt and 125 C run agrees with the deck before the change of order within 0.02 ps at every point.

Our development decks ran ngspice outside signoff, and at ff, 1.89 V and -40 C they read 106.98 ps where signoff's run reads 111.95 ps from the same header and cells, and at ss, 1.71 V and -40 C they let the last point settle. We have not found the difference. The comparisons in the tables above are between development runs alone.

The deck's cost is therefore unchanged, apart from the 60 periods for code 0. A period of the transistor deck at reltol 1e-4 costs what it costs, and the counts are already close to what the slowest corner needs, so coming down to the budget's 35 to 40 minutes would take either a tolerance that ngspice cannot change inside a run or fewer periods, which the ss and -40 C corner does not allow.

## Each point from its own operating point

A point entered from the one before inherits that point's state, and most of the 40 to 60 periods a step went to undoing it. The deck now runs each point in a deck of its own, from its own operating point with vref tied to vctrl for 2 periods, for 12 periods of settling and the two windows of 8 (20 periods of settling at code 0). We traced single points from their operating points over 60 periods (development decks on the header and cells of the CI run of a4363c0, schematic).

| Point | Pairs of periods after the 12th | Sequential deck in CI |
|---|---|---|
| ss, 1.71 V, -40 C, 0.45 V, code 3 | 4.62 to 4.95 ps, with single pairs at 5.6 to 6.1 ps | 5.59 ps, not settled |
| ss, 1.71 V, -40 C, 1.3 V, code 0 | -0.28 to -0.33 ps up to the 48th period, then +0.37 ps | 0.62 ps |
| tt, 125 C, 0.45 V, code 0 | 12.74 to 12.77 ps | 12.82 ps |
| ff, 1.89 V, -40 C, 1.3 V, code 0 | 25.26 to 25.30 ps | 26.66 ps |

Code 0 at 1.3 V, ss and -40 C scattered by up to 1.3 ps until the 14th period, and in the first bench run with 12 periods of settling it moved 0.63 ps between its windows, so code 0 settles for 20. The step of 0.7 ps after the 48th period of the same point, and the 1.4 ps between the two decks at ff and -40 C, show how far a settled figure at reltol 1e-4 depends on the deck's history of steps.

These are runs of the bench by signoff sim, schematic, at the working tree after feda0e0, two to six runs at once, so the CPU seconds compare only roughly with the CI run's six. The range row is met at all six temperature ends, at most 26.64 ps.

| Run | Worst point | CPU s | Sequential deck in CI a4363c0 |
|---|---|---|---|
| ss, 1.71 V, -40 C | 13.15 ps (0.85 V, code 1), after a first run with 12 periods of settling at code 0 failed | 830 | no figure, 0.45 V and code 3 not settled |
| tt, -40 C | 9.64 ps (0.85 V, code 1) | 759 and 811 | 9.63 ps, 1219 s |
| tt, 125 C | 12.83 ps (0.45 V, code 0) | 710 and 787 | 12.82 ps, 1142 s |
| ff, 1.89 V, -40 C | 26.64 ps (1.3 V, code 0) | 793 | 26.66 ps, 1223 s |
| ff, 1.89 V, 125 C | 21.35 ps (0.45 V, code 0) | 698 | 21.35 ps, 1057 s |
| ss, 1.71 V, 125 C | 9.19 ps (0.75 V, code 1) | 715 | 9.29 ps, 1110 s |
| samples 1 to 6, tt | offset_phase_error_ps 2.18 to 7.54 (sample 6) | 106 to 126 | 7.40 ps in sample 6, 104 to 133 s |

At ss, 1.71 V and -40 C every point agrees with the sequential deck within 0.35 ps, apart from the two that had not settled there (0.45 V at codes 3 and 2, 0.86 ps). Each deck reads the kit and finds its operating point again, about 5 s a point, so the samples' three points save little. We tried the three points of a sample in one ngspice run, changing op-amp A's offset source with `alter` between transients, but the run then read Icp 60.5 uA where the separate decks read 38.2 uA in sample 1, so `alter` gave the sample other mismatch, and the points stay in decks of their own.

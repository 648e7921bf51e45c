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

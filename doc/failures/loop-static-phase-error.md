# Static phase error grows with vctrl and leaves the lock window at ss_hot

The split loop bench reads the static phase error from the settling runs, where the PFD, pump, filter and bias are transistors. Each run ends on a tail that is still settling with the filter zero (R C1 is about 0.4 us), so the mean error of the last 20 periods is not yet the static one. We take instead, for each of the last 20 periods, the error less the net charge that period put on C1 and C2 divided by Icp. That is the error at which the period would have balanced, and it stays within a few picoseconds over the last 30 periods at tt.

| Corner | N = 16 (vctrl) | N = 17 (vctrl) | Mean of the last 20, N = 16 and 17 | Locked |
|---|---|---|---|---|
| tt | -18.9 ps (0.862 V) | -50.6 ps (0.972 V) | -32.2 and -39.3 ps | yes |
| ss_hot | -93.4 ps (0.971 V) | -147.2 ps (1.140 V) | outside the window | no |
| ff_cold | -17.4 ps (0.903 V) | -36.3 ps (0.987 V) | -22.9 and -35.2 ps | yes |

In every case the divided edge leads, and the error grows with vctrl. At ss_hot the balance at N = 17 lies beyond the 100 ps lock window, so the loop cannot hold 20 edges inside it after the divide step, and the N = 16 run ends near -110 ps while still closing on -93 ps. This is the charge the pump's steering switches inject (pump-static-phase-error.md), which the open-loop bench put at -39 ps at tt and about -75 ps at ss_hot at 0.96 V. The phase error and lock rows stay open until the pump's injection is fixed.

The pump's third attempt (pump-static-phase-error.md) fixes it. The loop bench then reads 9.99 ps at tt, 19.10 ps at ss_hot and 5.13 ps at ff_cold, the larger of the N = 16 and N = 17 balances, and every corner holds lock. With the re-sized filter the same bench reads 8.28 ps at tt and 19.33 ps at ss_hot.

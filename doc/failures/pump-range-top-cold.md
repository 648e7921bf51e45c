# Static phase error near the top of the range when slow and cold

The loop settled near -37 ps at ss, 1.71 V and -40 C with vctrl at 1.18 V, although vref followed vctrl there (design review, finding 55). The pump bench's range row shows the same error on the pump alone. At 1.3 V the net charge a period is positive at every code and falls as Icp rises, so the error in ps grows fast at the low codes (pump bench, ss_hot at -40 C, 4e6d962, schematic, vref from the filter).

| Code | Icp | Static phase error at 1.3 V | Net charge a period |
|---|---|---|---|
| 0 | 21.6 uA | -35.5 ps, not settled | 0.77 fC |
| 1 | 43.0 uA | -15.7 ps | 0.67 fC |
| 2 | 64.3 uA | -7.8 ps | 0.50 fC |
| 3 | 85.6 uA | -3.5 ps | 0.30 fC |

At 0.45 V code 0 reads -17.3 ps and code 1 -5.6 ps, and at tt and 27 C the worst settled points are +21.0 ps (0.45 V, code 0) and -18.9 ps (1.3 V, code 0).

We separated the causes in development runs of the charge deck at 1.3 V (ss, 1.71 V, -40 C, reltol 1e-4).

| Trial | Code 1 | Code 0 |
|---|---|---|
| as drawn, vref tied to vctrl | -16.2 ps | -39.6 ps |
| NMOS switch halves and their dummies low-Vt | -15.4 ps | -41.5 ps |
| PMOS dummies on vctrl 14 um, from 10 | -11.9 ps | -32.0 ps |
| PMOS dummies on steer 14 um, from 10 | -10.7 ps | -28.6 ps |
| PMOS dummies on both 14 um | -6.5 ps | -20.7 ps |

Tying vref changes nothing, so the filter is not the cause here. Low-Vt NMOS halves conduct at 1.3 V and change nothing either, so the N half being nearly off is not the cause in itself. The switch drives are not the cause: the pump bench's edge deck puts the N and P gate edges of every switch within 8.4 ps at ss, 1.71 V and -40 C, against 8.0 ps at 125 C. What moves the error is the PMOS dummies. With the NMOS halves off, each switch's PMOS channel alone gives its charge at both edges, and the half-size PMOS dummies, sized for a channel that splits equally between its two sides, take back too little.

We tried the PMOS dummies on vctrl and on steer at 14 um, 0.7 of their switch, with the NMOS dummies kept at half. The same development runs at four points give the figures below (vref tied at ss and -40 C, from the filter elsewhere).

| Corner | 1.3 V, code 1 | 1.3 V, code 0 | 0.875 V, code 1 | 0.45 V, code 0 |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, before | -16.2 ps | -39.6 ps | +5.2 ps | -18.8 ps |
| ss, 1.71 V, -40 C, after | -6.5 ps | -20.7 ps | +6.0 ps | -15.9 ps |
| tt, 27 C, before | -5.3 ps | -18.9 ps | +6.8 ps | +21.0 ps |
| tt, 27 C, after | +7.2 ps | +4.7 ps | +10.8 ps | +21.9 ps |
| ss, 1.71 V, 125 C, before | -7.7 ps | -22.3 ps | +4.8 ps | +14.9 ps |
| ss, 1.71 V, 125 C, after | +4.3 ps | +1.0 ps | +9.6 ps | +15.9 ps |

The larger dummies load the N-side drives, and the edge deck's worst skew at ss and 1.71 V went from 8.4 to 7.0 ps at -40 C and from 8.6 to 11.7 ps at 125 C (at 1.3 V, where the N gate now switches 11.5 ps after the P gate). Wider N-side inverters load their NANDs more and made it worse (27.5 ps at 125 C), so we left the drives as they were. The range row has not yet been run with the change at ff or at the other temperature ends, and code 0 at 0.45 V at ss and -40 C does not settle within 0.5 ps in 60 periods after the step from 0.875 V (0.6 ps between windows).

The loop bench then ran at both temperature ends of every corner, and at ff, 1.89 V and 125 C it settled at +61.9 ps after the step to N = 17 (vctrl 1.19 V) and +32.6 ps at N = 16, with model_overshoot at 29.2% (`signoff sim` at 2e7d9d8, schematic). The same bench read +19.1 and +9.6 ps there with the dummies back at half (development run of 2e7d9d8 with the four dummies at 10 um) and +16.2 and +7.0 ps before op-amp A's own cell and the low-Vt filter switches (b9272a3). There both halves conduct fully, so the channel splits between its two sides and the larger PMOS dummies take back too much. The dummy width moves the error by about +2.4 ps a micron at ss and -40 C (1.3 V, code 1) and by about +10 ps a micron at ff and 125 C in the loop, so no width serves both ends. The dummies are back at half their switch. The range row's miss at ss and -40 C near the top of the range stands in signoff/pending, after three trials here (vref tied, low-Vt NMOS halves, PMOS dummies at 0.7), none of which holds both ends.

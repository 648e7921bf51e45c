# Net charge from the pump's switches at the low codes

The range row missed at ff at both temperature ends and at tt and 125 C, worst at code 0 (clean-clone CI run of eb5a533, schematic). At ff, 1.89 V and -40 C it read 111.95 ps at 1.3 V and code 0, and the net charge a period at 1.3 V was nearly the same at every code, so the error in ps grew as Icp fell.

| Code | Icp | Static phase error at 1.3 V | Net charge a period |
|---|---|---|---|
| 0 | 28.8 uA | +111.95 ps | -3.23 fC |
| 1 | 57.5 uA | +59.48 ps | -3.42 fC |
| 2 | 86.1 uA | +41.68 ps | -3.59 fC |
| 3 | 114.7 uA | +32.79 ps | -3.76 fC |

A charge that does not scale with Icp comes from the switches' channels and overlaps, not from the sources. We checked it with development runs of the charge deck at 1.3 V (ff, 1.89 V, -40 C, the CI run's kit header, one point after another from the first period) with the switches, their dummies and the replica's switches scaled together.

| Switches | Code 1 | Code 0 |
|---|---|---|
| as drawn, NMOS 10 um, PMOS 20 um | +56.9 ps, -3.27 fC | +107.0 ps, -3.08 fC |
| PMOS halves and PMOS dummies at half | +26.9 ps, -1.55 fC | +47.3 ps, -1.36 fC |
| all at half | +23.4 ps, -1.35 fC | +41.0 ps, -1.18 fC |
| all at 0.3 | +12.6 ps, -0.72 fC | +19.0 ps, -0.55 fC |

The charge falls with the switch area, and the PMOS halves carry most of it at the top of the range. The same runs at 0.3 gave +0.8 ps at code 0 and 1.3 V at ss, 1.71 V and -40 C (-35.3 ps as drawn), and +19.2 ps at code 0 and 0.45 V at ff and 125 C.

The switches had been sized for a low drop, which the sources do not need. The switches, steering switches, replica switches and dummies are now 0.3 of their old width (NMOS 3 um, PMOS 6 um, dummies 1.5 and 3 um). The pump bench at ss, 1.71 V and -40 C (development run on main at a5c47f2 with the change) reads 163 mV across the up switch and 165 mV across the down switch at code 1, against 55 mV before, and Icp at code 3 falls by 0.4%. pump_mismatch reads 0.024% there, and the 20 samples' worst mismatch stays at 2.44%. Development runs of the range row with the change (`signoff sim` at 7596a52's circuits, schematic) read the worst points below.

| Corner | Before (CI run of eb5a533) | With the change |
|---|---|---|
| ff, 1.89 V, -40 C | 111.95 ps | 26.65 ps (1.3 V, code 0) |
| ff, 1.89 V, 125 C | 80.15 ps | 21.21 ps |
| tt, 125 C | 38.94 ps | 12.84 ps (0.45 V, code 0) |
| ss, 1.71 V, 125 C | -18.78 ps | 9.29 ps |
| ss, 1.71 V, -40 C | no figure | no figure, the settled points read at most 18.60 ps |

At ss, 1.71 V and -40 C the point at 0.45 V and code 3, after the long step from 0.875 V, moved 0.77 ps between its windows after 60 periods, so that run gives no figure. The loop bench's static phase error went from 19.12 to 3.31 ps at ff and 125 C and from 19.84 to 17.2 ps at ss and -40 C.

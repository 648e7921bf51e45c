# The pump's net charge read wrong at the pump bench's tolerance

The range row of the pump bench reads the static phase error from the net charge a reference period through the source that forces vctrl. We first wrote its deck at the pump sweep's reltol of 1e-3, with the source tied straight to vctrl. Trap then rang on the source's current after every PFD pulse, at about 0.8 mA alternating from step to step, and one period in twenty read a charge of -265 fC.

We now force vctrl through 100 Ohm onto 1.43 pF, the loop filter's C2, which stops the ringing. Even so the charge depended on the tolerance. The table gives one point (tt, 0.875 V, code 1, development runs of the charge deck on the schematic at b9272a3).

| reltol | Net charge a period | Static phase error |
|---|---|---|
| 1e-3 | +1.43 fC | -29 ps |
| 3e-4 | -0.25 fC | +5.1 ps |
| 1e-4 | -0.33 fC | +6.7 ps |

The open-loop charge bench (benches/charge.py, reltol 1e-4) read -0.35 fC at the same point. At 3e-4 single periods still scattered by 0.3 fC at 1.25 V, code 1, ss, 1.71 V and -40 C, so two windows of a point could differ by 4 ps with vref tied, while at 1e-4 the periods alternate between two levels 0.09 fC apart and repeat within 0.01 fC. The deck runs at 1e-4 with windows of an even number of periods, at about twice the CPU time of 3e-4.

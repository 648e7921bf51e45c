# LVS refuses the schematics' wire loads

The pump's schematics still carry their estimated wire loads, 14 ideal capacitors of 10 fF (9 in cp_core, 2 in each op-amp and 1 in the filter). signoff's compare refuses a schematic that holds ideal elements, so `signoff run signoff/cp.toml --only drc,lvs` at 33e4912 fails lvs on them while drc passes.

The drawing itself matches. We checked it against copies of the same five netlists with the `cwire` lines left out, kept under build/ and not committed. At 33e4912 signoff reports 258 devices and 17 ports matching, after parallel fingers are merged and the dummies dropped, and a width changed by 0.5 um in one copy (cp_core's XAb) fails the compare as it should.

The wire loads go once the drawing stands in for them, together with the pump's `layout` key in signoff/impelo.toml. Until then cp's lvs stays open.

The drawn wiring is far heavier than the 10 fF estimates. `signoff extract` of the drawing at 8fe722e (against the same copies, Magic, capacitance only) gives the sums below, to ground and to other nets together. Part of steer's, vbn's and cs's figures is the fringe of their own MIM capacitors.

| Net | Estimate in the schematic | Extracted | Its own capacitor |
|---|---|---|---|
| vctrl | 10 fF | 118 fF | C1 outside the pump |
| vref | 10 fF | 205 fF | 784 fF |
| steer | 10 fF | 251 fF | 1 pF |
| rep | 10 fF | 298 fF | 3 pF (with vbn) |
| vbn | 10 fF | 343 fF | 3 pF (with rep) |
| op-amp A's first | 10 fF | 106 fF | 0.8 pF Miller |
| filter's cs | none | 69 fF | 190 fF |

The same extraction holds 426 MOSFETs, one a finger, against 243 in the schematics, and the drawing covers 95053 um2.

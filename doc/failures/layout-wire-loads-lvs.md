# LVS refuses the schematics' wire loads

The pump's schematics still carry their estimated wire loads, 14 ideal capacitors of 10 fF (9 in cp_core, 2 in each op-amp and 1 in the filter). signoff's compare refuses a schematic that holds ideal elements, so `signoff run signoff/cp.toml --only drc,lvs` at 33e4912 fails lvs on them while drc passes.

The drawing itself matches. We checked it against copies of the same five netlists with the `cwire` lines left out, kept under build/ and not committed. At 33e4912 signoff reports 258 devices and 17 ports matching, after parallel fingers are merged and the dummies dropped, and a width changed by 0.5 um in one copy (cp_core's XAb) fails the compare as it should.

The wire loads go once the drawing stands in for them, together with the pump's `layout` key in signoff/impelo.toml. Until then cp's lvs stays open.

# Gate contact implant too close between minimum-length fingers

Every gate contact first had its own npc rectangle, 0.1 um around the poly head. In the rows of 0.15 um gates the fingers stand 0.65 um apart, so neighbouring npc rectangles were 0.18 um apart against the 0.27 um of rule npc.2. KLayout's deck found 80 of them in cp_core's switch and driver rows (signoff's drc on cp_core's rows drawn alone, against a netlist of its transistors, before b5b9a21).

Each row now has one npc strip under all its gate contacts. Magic and KLayout then passed cp_core and, at b5b9a21, the whole pump.

# Op-amp A's narrow resistors broke the marker and via rules

Op-amp A's cascode-bias resistors are 0.5 um wide. Their rpm and psdm markers were drawn 0.2 um around the poly, 0.9 um wide against the 1.27 um of rule rpm.1a (3 in KLayout). Their contact heads put the met1 under each via1 around the single contact slot, which left 0.05 um of met1 beside the via against 0.055 um (via.4a, 6 in KLayout) and too little at its ends (via.5a, 24 in Magic). This was signoff's drc on the first whole drawing of the pump, before b5b9a21.

The markers are now at least 1.4 um wide, and the met1 of a head is centred on its via as well as covering the slots. Both decks passed at b5b9a21.

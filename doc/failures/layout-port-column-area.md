# Short met3 columns under the area rule

A net that leaves a stack gets a met3 column in the stack's spine. Where such a net met only one channel, its column was a single 0.3 by 0.33 um pad, under the 0.24 um2 of rule met3.6. Both decks found them (11 in KLayout, 33 edges in Magic) in the first check of the source rows, before a73fe2f.

Every column is now at least 0.8 um long, and the sources passed both decks.

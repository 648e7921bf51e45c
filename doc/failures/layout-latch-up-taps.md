# Source rows and op-amp output rows too far from their taps

The first drawing of the sources put a tap at each end of the down, up and reference rows only. Magic's rules found 3 N-diffusion points more than 15 um from a P-tap (LU.2) in the down row and 7 P-diffusion points more than 15 um from an N-tap (LU.3) in the up and reference rows, all near the middle of rows 31 to 49 um long. This was a check of the three source rows drawn alone, with `signoff run` (drc and lvs) on a cell of those rows against a netlist of their devices, before the sources were committed in a73fe2f.

Each source row now has a tap at its middle. We put a dummy on each side of that tap, so that the middle fingers see the same edge as the row's outer fingers and the common centroid keeps its symmetry.

The whole pump then met the same rule twice more (LU.3 at op-amp A's and op-amp B's output rows), where the output device's 20 fingers of 8 um stood in one diffusion 30 um long. A device of more than 12 fingers is now drawn as two halves with a tap between. Both decks then passed on the whole pump at b5b9a21.

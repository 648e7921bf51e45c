# Replica loop short of margin at code 0

Op-amp B drives the down-source gate from its first stage, and the replica loop's second pole sits at the replica midpoint, where the replica down source's transconductance falls with the code. With the mirror fix the first stage's other poles moved down a little, and at code 0 the loop kept 46.8 degrees at tt and 125 C against 50.6 before (pump bench, one loop opened at a time, schematic). The loop crosses near 8 MHz where the NMOS pair carries the input and near 4 MHz at the bottom of the range, where only the PMOS pair does.

We halved the NMOS tail to 5 uA, which moves the crossing down where the NMOS pair works. Op-amp B now keeps 59.1 degrees at code 0 at tt and 125 C, and 56.6 degrees at its worst, code 0 at ff_cold and 125 C (pump bench, schematic). Op-amp A shares the cell and keeps more than 90 degrees.

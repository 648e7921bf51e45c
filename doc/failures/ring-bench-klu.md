# KLU stopped the ring bench at the slow, cold corner

We turned on KLU in the ring bench's point decks to cut its CPU. In the clean-clone CI run of commit bfceb08 the run of band 5 at 0.45 V at ss, 1.71 V and -40 C then printed "Warning: singular matrix: check node xvco.nbias" in its operating point before gmin stepping found one. The bench refuses any run whose log holds a singular matrix, so rows range_low, range_high and band_overlap got no value there and signoff failed. At 0.45 V in that corner the ring's NMOS starve bias carries almost nothing, so nbias hangs on a diode with next to no conductance, and KLU's pivoting gave up where the default solver does not.

KLU is out of the ring bench's decks again. A `signoff sim` run of the ring bench at ss_hot and -40 C at commit ccc89ea met all three rows (range_low 124.6 MHz, range_high 965.3 MHz, band_overlap 50.1%). The same warning stopped the ring bench at the slow, cold crossing of `make crossings` at commit b3dacc0, which has not been run again.

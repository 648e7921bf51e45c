# Pump reference crawled after a cold start

From a 10 us supply ramp the preset bench read icp_ref 41.2% low 1.5 us after reset, the earliest release with a band override (`signoff sim`, preset bench, ss_hot at -40 C, schematic, the bias of commit 6182e64). The beta multiplier had settled with the supply, but the bandgap's level crawled for about 4 us before it snapped to its value. Every other corner and temperature end read 0.000%.

The bandgap op-amp's tail carried only 2.28 of its 5 uA there, but that was not the cause. With both pnp below their turn-on, R2 carries nearly all of each branch, so va and vb rise together and the op-amp sees almost no signal. We forced the branch mirror's gate and swept it (bias alone, ss, 1.71 V). The op-amp's input stayed under 1 mV until the branch reached 60% of its current at -40 C, and 30% at 125 C. The old kick let go at about a quarter of the branch, so from there the op-amp's own offset drove the current, at a rate its tail set. These runs of bias.spice alone, with the bias bench's diode loads and the op-amp changed as listed, show it (ss, 1.71 V, -40 C, 10 us ramp).

| Bandgap op-amp | icp_ref within 1% |
|---|---|
| As drawn, tail at 2.28 uA | 3.73 us after the ramp |
| Ideal 5 uA tail from 8 us | 0.30 us |
| Ideal 2.3 uA tail from 8 us | 6.8 us |
| Tail W = 8 um | 0.86 us |
| Tail W = 8 um, loads W = 3 um to match the drive | 2.98 us |
| As drawn, 1 mV in series with the vb input | never, 11.7 uA and falling 8 us after the ramp |

A larger tail sped the crawl only while the op-amp's systematic offset happened to push the current up. Matching its loads to its drive took that offset away and brought the crawl back. A millivolt the other way held the current at about half. So a tail sized for 5 uA cold would still have left the start to the input pair's mismatch. The bias bench now runs the 10 us ramp with 2 mV either way on the vb input. With the old bias, +2 mV left icp_ref 14 to 20% above the level it fell to 9 us later at tt, ff_cold, ss_cold and tt at both supply ends (9.5 uA at tt, where the new bias with the same offset settles at 24.6 uA).

The kick now holds until va passes a replica of the pnp's turn-on. Four pnp take about 40 nA from the core mirror, so their emitter sits at the level where q1 starts to conduct and follows it with temperature. A fraction of the beta multiplier could not do that, because it rises about 2.2 times from -40 to 125 C. A PMOS pair compares va with the replica, and its va side, mirrored four times, holds bsn low against a tenth of a branch. At the operating point va sits 106 to 198 mV above the replica and the kick's gate is 0.12 to 0.16 V from vdd (bias bench, its seven corners). icp_ref, iamp_ref, ivco_ref and vmid are unchanged to the printed digit there, and the bias draws 2 to 3 uW more.

| Preset bench, icp_start_error_pct (%) | -40 C, old | -40 C, new | 125 C, old | 125 C, new |
|---|---|---|---|---|
| tt | 0.000 | 0.000 | 0.000 | 0.000 |
| ss_hot | 41.245 | 0.000 | 0.000 | 0.000 |
| ff_cold | 0.000 | 0.000 | 0.000 | 0.000 |

With the new kick the bias bench's start-up runs with 2 mV either way read icp_ref at its final value at all seven corners. The tail still carries 2.28 of its 5 uA at ss, 1.71 V, -40 C. It no longer sets the start. Through the op-amp's systematic offset it holds icp_ref 0.85% under an ideal tail's value there. A wider tail alone moved icp_ref by 1.6% at ff, 1.89 V, 125 C, and even a separate low-density tail with wider inputs reached only 3.8 uA cold, because va at 0.87 V and the inputs' 0.72 V leave it about 0.13 V. We left it as drawn.

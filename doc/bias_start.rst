Bias start-up
=============

The beta multiplier starts from its own kick and settles with the supply. The bandgap branch then needs a second kick, because below the pnp turn-on its op-amp sees almost no signal. That kick charges the op-amp's output until va passes the emitter of four replica pnp fed about 40 nA from the core mirror, a level that follows the pnp's turn-on over temperature. At the operating point va sits 106 to 198 mV above the replica and the kick is off (benches/bias_bench.py, its seven corners, schematic). doc/failures/bias-bandgap-cold-start.md tells how the old kick let go too early when cold.

The preset bench holds icp_ref to 1% of its operating point at the earliest release, 1.5 us after reset, from a 10 us supply ramp at both temperature ends of every corner (row bias_start). It reads 0.000% in all six runs at commit 5444cd7.

A faster ramp gives the bandgap less time during the ramp itself, so we ran a 3 us ramp once at the slow, low-supply, cold end, outside signoff. The run is ``benches/preset.py --ramp 3e-6`` with the header and cells of the preset bench's ss_hot run at -40 C, on the schematics at commit 5444cd7.

.. list-table::
   :header-rows: 1

   * - Run
     - Bias
     - icp_ref at the release, off its operating point
     - Last outside 1%, from reset
   * - preset bench, 3 us ramp, ss, 1.71 V, -40 C
     - commit 6182e64
     - 40.759%
     - later than the release
   * - preset bench, 3 us ramp, ss, 1.71 V, -40 C
     - commit 5444cd7
     - 0.000%
     - 0.16 us

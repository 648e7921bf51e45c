Whole transistor relock
=======================

``make relock`` runs the model bench at tt and ss_hot and then benches/relock.py at each, outside CI. The relock run is the whole transistor loop at the N where the model bench's relock is slowest, in the band the search keeps there. Its operating point is taken in standby with vctrl, C1 and vref held at the ring's own lock level plus the model bench's droop after 100 us of standby. It is then woken as the sequencer wakes it, with stby falling 0.3 ns after a reference edge and pfd_en and the dividers released together ten periods later. The relock time runs from the wake to the bench's lock flag (20 edges in a row within 100 ps). Beside it, the loop model runs from the same held level against its own curve and the same first divided edge, with the model bench's pump, filter, droop and wake charges.

The ring's own lock level sits 2.6 mV above the one the model reads from its ramped curves, which put the band about 0.1% fast. A first version held the transistor loop at the model's level, so it started off frequency, and in that development run at tt it relocked in 0.78 us where the model read 1.08 us from the same edge.

Runs of commit b3dacc0 on the schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - N and band
     - 15, band 4
     - 17, band 1
   * - Held vctrl, transistor and model (V)
     - 0.9716, 0.9690
     - 0.9856, 0.9830
   * - Droop after 100 us (mV)
     - -0.00
     - -0.89
   * - First divided edge after the release (ps)
     - 1921.6
     - 1951.4
   * - Whole transistor relock (us)
     - 1.280
     - 1.620
   * - Model from the same start (us)
     - 1.240
     - 1.520
   * - Transistor against model (%)
     - 3.2
     - 6.6
   * - Model bench, slowest over N and ring phase (us)
     - 1.380
     - 1.720
   * - CPU of the relock run (s)
     - 608
     - 680

Both relock within the specification's 2 us and within 10% of the model. The model bench's row relock_time takes the slowest over every N and eight ring phases, so it reads above both runs.

Design review
=============

The plan was reviewed before design work began, by reading it against the
specification and working cases by hand. A second reading of the plan added
three cases on the control logic. The table keeps each failing case, how bad
it was, what we changed, and the test or run that covers it now. A cover
marked pending has no test yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a linear bank, a three-trial search keeps the slowest band that is
       still fast. At N = 17 that is a band whose bottom is 865 MHz, so vctrl
       rails and the loop never locks.
     - blocks cold lock
     - After the trials the code found and its neighbour are counted over 64
       cycles and the one nearer the target is kept. The bank is graded so
       every step is the same ratio.
     - The bank: the ring bench (every band at every corner). The search:
       pending, with the model cold-lock run and a cocotb case.
   * - 2
     - The PFD and pump run during preset, search and standby, pulling vctrl
       off mid-rail and dumping charge on the filter at wake.
     - blocks cold lock and relock
     - pfd_en holds the PFD in reset with every pump switch open. pfd_en and
       div_rst are released on the same reference edge. The mid-rail level is
       buffered under 500 Ohm.
     - The PFD reset and the buffered level exist in the transistors. The
       loop bench starts with pfd_en low and releases it with div_rst. The
       preset bench and the held-filter bench through wake are pending.
   * - 3
     - Four count windows take 2.56 us, so lock cannot be flagged within 2 us
       of wake, and a loop 3% off passes as locked.
     - blocks relock
     - A window cell in the PFD flags each period whose up/dn difference
       stays under about 100 ps (lock_ok). Locked after 20 clean periods. The
       64-cycle count is kept for loss only.
     - lock_ok exists in the PFD and the loop bench prints its level. The
       cocotb cases are pending.
   * - 4
     - Lone NMOS or PMOS pump switches turn off at the ends of the control
       range, and neither input pair alone covers 0.5 to 0.8 V.
     - blocks pump mismatch
     - Transmission gates with matched complementary drive, and cp_amp with
       nfet_01v8 and pfet_01v8_lvt input pairs.
     - The pump bench, every 50 mV at every corner, printing each op-amp's
       gain and each switch's drop beside the mismatch.
   * - 5
     - The phase margin ignored the sampling delay and the gain spread, and
       fell to 37 degrees at ss_hot.
     - erodes margin
     - C1/C2 = 25, bands spanning a fixed fraction of frequency,
       nearest-centre band choice, and Icp made from a res_high_po current so
       Icp R does not follow the resistor corner.
     - The model's margin table (tests/test_model.py). The per-corner margin
       sweep is pending with the model bench.
   * - 6
     - A 430 to 1300 MHz range has no margin at ff_cold or ss_hot, and linear
       steps break the top overlap.
     - blocks range at ff_cold
     - A typical range of 400 to 1400 MHz, a graded bank with equal 17% steps,
       and a fixed MIM base on every stage.
     - The ring bench at every corner.
   * - 7
     - The benches and faults of the first plan need 245 CPU minutes, over 120
       minutes on two cores.
     - erodes margin
     - Faults aim at short benches, never at a loop row. The loop bench runs
       only the block runs it needs.
     - The loop bench prints its own CPU time. The timed CI run is recorded
       in the README.
   * - 8
     - Standby during a band search keeps an unfinished trial code, and wake
       acquires on it without a search. At N = 18 that band tops out near
       664 MHz, so the loop never locks.
     - blocks relock
     - The logic keeps a band-valid flag, cleared when a search starts and set
       when it ends. A wake with the flag clear goes to preset and search.
     - Pending with the logic (a cocotb case with standby mid-search).
   * - 9
     - A lasting frequency error under 1/64 (1.56%) never moves the 64-cycle
       count by two, so loss of lock is never declared while the output is
       1% low.
     - wrong clock with locked high
     - Loss of lock is also declared when lock_ok has been low for 32
       consecutive reference periods.
     - Pending with the logic (a cocotb case with a 1% frequency error).
   * - 10
     - With the PFD held in reset, up and dn are both low, so their difference
       is zero and lock_ok would read high. locked could then rise during a
       search.
     - wrong clock with locked high
     - lock_ok is low while pfd_en is low, in the PFD cell. lock_detect keeps
       its counters cleared while pfd_en is low, and the model's lock_ok
       follows the same rule.
     - The PFD part: the loop bench prints lock_ok while pfd_en is low
       (row lock_ok_in_reset). lock_detect and the model: pending with the
       logic.

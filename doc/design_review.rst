Design review
=============

The plan was reviewed before design work began, by reading it against the
specification and working cases by hand. A second reading of the plan added
three cases on the control logic, and a review of the first transistor loop
as built added fifteen more (8 to 22). A review of the loop at every corner
found 23 to 42, with its own corrections in 38 to 42. A review before the
pump's drawing (its runs at 07a5dca, schematic) found 43 to 49 and 55 to 56,
with corrections of its first fixes in 50 to 54. The table below holds
the findings repaired so far. The tables keep each failing case, how
bad it was, what we changed, and the test or run that covers it now. A cover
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
       the logic bench (cases cold_lock at N = 12 to 18 and
       target_below_fast_band). The model's cold-lock run is pending with
       the model bench.
   * - 2
     - The PFD and pump run during preset, search and standby, pulling vctrl
       off mid-rail and dumping charge on the filter at wake.
     - blocks cold lock and relock
     - pfd_en holds the PFD in reset with every pump switch open. pfd_en and
       div_rst are released on the same reference edge. The mid-rail level is
       buffered under 500 Ohm.
     - The PFD reset and the buffered level exist in the transistors. The
       lock bench starts with pfd_en low and raises it just after a
       reference edge, as the sequencer will. The preset bench and the
       held-filter bench through wake are pending.
   * - 3
     - Four count windows take 2.56 us, so lock cannot be flagged within 2 us
       of wake, and a loop 3% off passes as locked.
     - blocks relock
     - A window cell in the PFD flags each period whose up/dn difference
       stays under about 100 ps (lock_ok). Locked after 20 clean periods. The
       64-cycle count is kept for loss only.
     - lock_ok exists in the PFD and the loop bench prints its level. The
       logic bench runs relock_after_standby, small_frequency_error,
       steady_phase_error and divide_written_in_standby.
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
     - Every bench prints its own CPU time. The timed CI run is recorded in
       the README.

Cases on the control logic
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Standby during a band search keeps an unfinished trial code, and wake
       acquires on it without a search. At N = 18 that band tops out near
       664 MHz, so the loop never locks.
     - blocks relock
     - The logic keeps a band-valid flag, cleared when a search starts and set
       when it ends. A wake with the flag clear goes to preset and search.
     - The logic bench, case standby_during_search.
   * - L2
     - A lasting frequency error under 1/64 (1.56%) never moves the 64-cycle
       count by two, so loss of lock is never declared while the output is
       1% low.
     - wrong clock with locked high
     - Loss of lock is also declared when lock_ok has been low for 32
       consecutive reference periods.
     - The logic bench, case small_frequency_error.
   * - L3
     - With the PFD held in reset, up and dn are both low, so their difference
       is zero and lock_ok would read high. locked could then rise during a
       search.
     - wrong clock with locked high
     - lock_ok is low while pfd_en is low, in the PFD cell. lock_detect keeps
       its counters cleared while pfd_en is low, and the model's lock_ok
       follows the same rule.
     - The PFD part: the loop bench prints lock_ok while pfd_en is low
       (row lock_ok_in_reset). lock_detect: the logic bench, case
       lock_ok_high_in_reset. The model counts lock_ok only from the
       release edge (acquire in impelo/model.py), which the model bench's
       lock and relock figures use.

The first loop as built
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The whole transistor loop costs 15 to 17 CPU minutes a simulated
       microsecond, and the loop bench took 95 to 122 CPU minutes a corner,
       so CI would take over three hours on two cores.
     - blocks landing on a small machine
     - Bench ``lock`` ran the whole transistor loop at tt alone (row
       lock_typical) and bench ``loop`` ran the split form at every corner.
       A whole transistor lock from preset at reltol 1e-3 costs about 5 to
       6 CPU minutes a simulated microsecond, so row lock now reads bench
       ``lock`` at every corner, and the split form serves only the phase
       error, the spur and the model rows.
     - Every bench prints cpu_s, and the README records the CI run's wall
       time and summed CPU. In the CI run of commit 7bcf3cb the lock bench
       took 13 to 14 CPU minutes a corner and the split loop bench 6 to 7, and
       the whole run 169.2 CPU minutes, over the budget, which stands in
       pending (ci_budget).
   * - 9
     - With the measured 443 MHz/V and 48.9 uA the loop crosses near
       3.1 MHz, not 2 MHz.
     - misses the bandwidth
     - Re-size the filter from the measured gain and keep Icp.
     - R is 10.0 kOhm, C1 40.1 pF and C2 1.43 pF drawn. The model bench
       prints the crossover at N = 16 from the corner's measured Icp, filter
       and band gain (row bandwidth, 2.285 MHz at tt in its development run).
   * - 10
     - The model's margin assumes a half-period hold and reads about 9
       degrees low.
     - erodes margin on paper
     - The margin from the exact sampled loop gain.
     - impelo/model.py sampled_loop_gain and sampled_margin, with pytest cases
       against the closed form without C2 (tests/test_model.py). The model
       bench takes the worst margin over every N and every band that reaches
       it (row phase_margin).
   * - 11
     - The PMOS switch gates fall slower than the reset pulse at ss_hot, so
       the N and P halves switch 20 to 80 ps apart.
     - blocks phase error
     - Size each switch drive so both gate edges match within 10 ps at
       ss_hot.
     - Two-stage drives in cp_core. The pump bench prints each switch's gate
       skew, 8.7 ps at ss_hot in its development run. Row phase_error in the
       loop bench at every corner (doc/failures/pump-static-phase-error.md,
       attempt 3).
   * - 12
     - Preset reaches C1 only through R, 45 mV off after 0.5 us.
     - erodes cold lock
     - Preset C1 directly.
     - C1 has its own preset switch in cp_scf. The preset bench at every
       corner (row preset_settled) reads vctrl, C1 and vref at the first
       band trial. In its development runs the worst error was 0.73, 4.61
       and 0.22 mV at tt, ss_hot and ff_cold, against 280 mV at tt with the
       switch's gates tied off.
   * - 13
     - Op-amp B restarts from vbn = 0 after standby, 0.35 us at ss_hot.
     - erodes relock
     - Hold vbn near its running level in standby.
     - Op-amp B keeps the down source's gate in standby. The model bench's
       wake run starts from the standby state and prints replica_settle_ns,
       and its relock figure includes the wake charge (row relock_time).
       benches/wake.py times the replica's return within 5 mV of vref after
       2 us of standby (doc/failures/pump-replica-wake.md).
   * - 14
     - Icp follows the supply through a 0.8 V tap, and the V-to-I resistors
       are drawn at a width the kit does not draw.
     - erodes margin
     - A supply-independent reference for Icp R, resistors at the filter's
       width.
     - A current-mode bandgap sets Icp R, and the V-to-I resistors are units
       of the filter resistor. The bias bench (benches/bias_bench.py) reads
       icp_ref at 1.71, 1.8 and 1.89 V at tt, 0.64% either way in its
       development run. The model bench sweeps the margin at every corner.
   * - 15
     - The preset-point oscillator deck holds the prescaler in reset and
       leaves out the counters.
     - erodes the model comparison
     - Instance the prescaler running, with the counters loading it.
     - The preset-point deck in impelo/closedloop.py runs the prescaler with
       the counters loading it (tests/test_closedloop.py). The ten
       transistor cycles of the loop bench start from that preset and keep
       16 oscillator cycles a divided period.
   * - 16
     - The ring and bank nodes carry no estimated wire load.
     - erodes range
     - Estimated wire loads on every ring and bank node.
     - 5 fF on each ring node and 1 fF on each bank node in circuits/vco.spice,
       with the base capacitor cut to keep the bank ratio. The ring bench at
       both temperatures at every corner, and at the four crossings
       (doc/crossings.rst).
   * - 17
     - Ten transistor cycles started in lock cannot show a static phase
       error of a few picoseconds.
     - blocks phase error and spur
     - phase_error and spur come from the settling run's locked tail, where
       the PFD, pump, filter and bias are transistors.
     - The loop bench at every corner, which reads the error at which each
       of the last 20 periods would balance. The lock bench prints a
       tracking error over the 20 edges after its lock flag beside it.
   * - 18
     - The extracted pump is flat, so the pump bench's probes, its loop-gain
       deck and its fault no longer reach the simulation.
     - blocks the pump rows
     - Probe only labelled nets, keep the loop-gain diagnostics on the
       schematic, and patch the layout script in the fault too.
     - Pending with the pump layout.
   * - 19
     - Lowering Icp to reach 2 MHz doubles the static phase error.
     - blocks phase error
     - Reach 2 MHz with the filter and keep Icp.
     - Icp stays at 48.9 uA and 1 pF on steer brings the injected charge
       into balance. Rows bandwidth (model bench) and phase_error (loop
       bench).
   * - 20
     - The CI budget of the split form and the faults was never measured.
     - erodes the CI budget
     - Measure the settling run at tt and ss_hot before fixing its length,
       and record the CI run's total.
     - One settling run took 168 s for 60 cycles at tt and 173 s at ss_hot
       before its length was fixed. Every bench prints cpu_s, and the README
       records the CI run of commit 7bcf3cb, whose benches took 169.2 CPU
       minutes with the samples and the three faults. That is over the
       150 minutes, and ci_budget stands in pending.
   * - 21
     - The loop gain at ss_hot is 0.58 of typical, so relock has little
       margin.
     - erodes relock
     - Sweep margin and relock over the measured spread, with each corner's
       divider latency and the ring's phase at wake.
     - The model bench at every corner takes each corner's measured Icp,
       filter, band gains and divider latency, and the worst of eight ring
       phases at wake (rows relock_time and phase_margin).
   * - 22
     - At ff, 1.89 V and 125 °C the lowest band starts at 659 MHz, because
       the floor current grows by half when hot.
     - blocks range
     - The range and pump rows run at -40 and 125 °C at every corner, and
       the ring bench measures only each band's ends. The floor current
       must not grow hot, or band 7 must reach lower.
     - Band 7 drops 32 of its 77 uA of floor current behind a switch
       (attempt 2 in doc/failures/vco-range-fast-hot.md). The ring bench at
       both temperatures at every corner (rows range_low, range_high and
       band_overlap).

The loop at every corner
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - An off bank group's bottom plate has no DC path. It clamps below vss
       through its switch's junction and creeps for microseconds after every
       wake, so the ring sped up by 3000 ppm at tt and 4100 ppm at ss_hot
       from 0.5 to 3 us in band 0. The loop tracked the drift, and a whole
       transistor lock at ss_hot took about 2 us.
     - blocks relock at ss_hot
     - A keeper on every plate, and the floor sink parked in a replica of
       pbias's diode in standby, because its wake step kicked the floor
       filter by enough for 70 to 90 ppm (doc/failures/vco-wake-drift.md).
     - Bench ``drift`` at every corner, in band 0 at mid-rail and in the
       loop's band at N = 16 (row ring_drift, at most 100 ppm). Bench
       ``lock`` at every corner (row lock).
   * - 38
     - A code-driven long-channel keeper reaches the needed resistance only
       near L = 180 um, whose own capacitance loads the plate, and a keeper
       to vss leaves the junction forward-biased.
     - blocks the fix of 23
     - Each keeper is a minimum PMOS from vdd, run in subthreshold from its
       own diode, so it holds the top of the plate's swing at vdd and the
       junction reverse-biased. Keepers of 4 and 8 um length on ivco_ref
       were tried first and moved band 0 by a fifth or more.
     - Bench ``drift`` (row ring_drift), and bench ``ring`` at both
       temperature ends of every corner (rows range_low, range_high and
       band_overlap).
   * - 30
     - The lock bench's constant divider latency gave a 1 ns start only at
       tt (712 ps at ss_hot, -47 ps at ff_cold).
     - erodes lock
     - A pre-run of the same deck finds the first divided edge, and the
       main run moves the reference and pfd_en so that it lags by 1 ns
       (doc/failures/lock-release-corners.md). The mean over the 20 edges
       after the flag is printed as a tracking error.
     - Bench ``lock`` fails when its first error is not 1 ns within
       0.2 ns, at every corner (row lock). The loop bench reads the static
       phase error only once its tail has settled (row phase_error), and
       ``make lock-long`` runs the lock deck for 6 us at tt outside CI, whose
       settled figure stands beside both benches' in doc/datasheet.rst.
   * - 25
     - Through a long standby op-amp B's nodes float. The standby operating
       point put vbn at 0.05 V, rep at 0.39 V and the filter's sampling node
       at 0.43 V, so the wake pulled vctrl down 27 mV and op-amp B took
       281 ns at tt to settle against the 200 ns clamp wait.
     - erodes relock
     - The replica and op-amp B run through standby, the main sources'
       gates leave icp_ref and vbn and park at the rails, and the main
       drains rest on rep. Phase 2 of the switched-capacitor filter stays on
       in standby, so the sampling capacitor rests on vref
       (doc/failures/pump-replica-long-standby.md,
       doc/failures/cp_scf-sampling-node-standby.md).
     - Bench ``model``'s wake run from the standby operating point at every
       corner (row replica_settled, at most 200 ns, with wake_kick_mv and
       the pump's standby current printed) and its leak run (row
       relock_time through the droop).
   * - 39
     - A trickle bias cannot hold op-amp B, whose replica loop is open in
       standby, so vbn would walk to a rail and put vctrl across the off
       down switch.
     - blocks the fix of 25
     - The replica loop stays closed through standby instead. A first cut
       left op-amp A's output stage alive on icp_ref, which lifted steer to
       vdd at ss_hot, and the off switches leaked it into vctrl for 158 mV
       of droop. The drain switches to rep mended it
       (doc/failures/pump-standby-drain-leak.md). A longer clamp wait was
       measured too and needed 17 periods or more.
     - Bench ``model``'s leak and wake runs at every corner (rows
       replica_settled and relock_time).
   * - 27
     - At ss, 1.71 V and -40 C with a 10 us supply ramp, icp_ref was still
       41% low 1.5 us after the ramp, because the bandgap's level crawled
       for about 4 us.
     - erodes cold lock
     - The bandgap's start-up kick now holds until va passes the emitter of
       four replica pnp fed about 40 nA, a level that follows the pnp's
       turn-on over temperature (doc/failures/bias-bandgap-cold-start.md,
       doc/bias_start.rst).
     - Bench ``preset`` from a 10 us ramp at both temperature ends of every
       corner (row bias_start, at most 1% at the earliest release). A 3 us
       ramp at ss, 1.71 V and -40 C ran once outside CI (doc/bias_start.rst).
   * - 41
     - A kick compared with a fraction of the beta multiplier cannot let go
       at the right level at both ends, because that current rises about
       2.2 times from -40 to 125 C while the bandgap branch stays flat.
     - blocks the fix of 27
     - We measured the cause first. Below the pnp turn-on R2 carries nearly
       all of each branch, the op-amp sees under 1 mV, and its offset then
       sets the rise, so a wider tail alone could not mend it. The replica
       pnp level tracks the turn-on instead. The tail still carries 2.28 of
       its 5 uA at ss, 1.71 V and -40 C, which keeps icp_ref 0.85% below an
       ideal tail's there.
     - Bench ``preset`` (row bias_start) at -40 and 125 C, and
       benches/bias_bench.py's kick margin and its start with 2 mV of
       op-amp offset either way, outside CI.
   * - 26
     - Op-amp A's output stage took its gate from the pump gate, so at code 0
       mismatch read 0.685% at tt and 125 C and 0.732% at ss_hot, and op-amp
       A's margin fell to 43.0 degrees at ff, 1.89 V and 125 C.
     - blocks pump mismatch at code 0
     - The output stage copies iamp_ref into a local diode and sources 20
       times the reference, and it is off in standby
       (doc/failures/pump-amp-output-bias.md).
     - Bench ``pump`` over codes 0 to 3 at both temperature ends of every
       corner, with each op-amp's loop opened one at a time (row
       pump_mismatch, the worst code, with each code's figure and margin
       printed beside it). The 20 mismatch samples run at code 1.
   * - 29
     - M1 and M2 of cp_amp's folded-cascode mirror sat in triode at every
       corner checked.
     - erodes the clamp
     - M1 and M2 are wider, vcn is higher and the PMOS bias line runs at half
       density with low-Vt cascodes (doc/failures/cp_amp-mirror-triode.md).
     - Bench ``pump`` prints each op-amp device's vds less vdsat, the least
       over codes 0 to 3 and the control range, at both temperature ends
       of every corner.
   * - 42
     - The drafted additions overran the CI budget, and every pump sweep
       point restarts from its own operating point.
     - erodes the CI budget
     - KLU in the oscillator, curve, ring, pump and jitter decks, a lock
       stop on the bench's own edge criterion, a three-point preset level
       where only the level is needed, 30 held steps a cycle in the drift
       bench, the jitter estimate beside the held-filter runs, and six
       benches at once. Each pump sweep point now starts from its own
       operating point through alter, with no reload of the circuit and
       seeded by its code's operating point, and runs 60 ns. Continuing
       from the last point's state did not settle within a point's time
       (doc/failures/pump-sweep-continuation.md).
     - The CI run's wall time and bench CPU in the README.
   * - 24
     - The sequencer could sit in RUN unlocked with no flag: after a wake once
       the die had warmed, after a standby written on the loss edge, and under
       a lasting 0.5% error, since RUN left only on a retune or a loss.
     - blocks lock and relock
     - An acquire timer of 256 reference cycles from the edge pfd_en rises,
       2.2 times the model's worst acquisition (116 cycles at ss_hot). A wake
       that misses it clears the band-valid flag and searches, a search that
       misses it tries once more, and the retry's expiry raises cal_fail. A
       loss clears the band-valid flag in every state, also on the edge of a
       standby write.
     - Bench ``logic`` cases wake_after_warming, standby_on_loss_edge,
       standby_at_ten_bad_periods and lasting_frequency_error.
   * - 28
     - A standby written inside the bias wait sent the wake to preset, so
       preset started 0.34 us after reset instead of 1 us.
     - erodes cold lock
     - A bias-done flag, and a wake before it is set returns to a whole bias
       wait.
     - Bench ``logic`` case standby_in_bias_wait (preset 1.14 us after reset).
   * - 33
     - The lock count could take the release period, because the plant's
       lock_ok was high before the first comparison, and cal_fail rose at
       ff_cold for N = 12 to 14 although the loop then locked in band 7.
     - erodes the lock flag
     - lock_detect counts lock_ok from the first comparison after pfd_en
       rises, the plant's lock_ok stays low until its first comparison, and
       cal_fail comes only from the acquire timer.
     - Bench ``logic`` cases lock_ok_twenty_after_release and
       cold_lock_ff_cold_n12 to n18, each with cal_fail never high.
   * - 40
     - The two cal_fail rules contradicted, so under a lasting 0.5% error the
       search landed in a middle band and cal_fail stayed low.
     - blocks the fix of 24
     - cal_fail rises when the retry's acquire timer expires, at any code.
     - Bench ``logic`` cases lasting_frequency_error, unreachable_too_slow,
       unreachable_too_fast and end_band_fast_at_preset.
   * - 31
     - The model left out the reset synchroniser, the lock_ok synchroniser
       and registered flag and the exit from standby, and searched the wake
       phase on a 16-point grid whose last point was the worst.
     - erodes relock
     - The model counts every edge of the RTL as its own constant, relock
       counts from the write that clears standby, and the wake phase is
       searched at 17 points with both ends of the cycle and four halvings
       round the worst. The model bench's relock rose from 1.38 to 1.48 us
       at tt (doc/model.md).
     - tests/test_sequence.py against an Icarus run of the RTL's sequences
       (tb/sequence_test.sv), and the model bench's relock row at every
       corner.
   * - 32
     - The docs gave the wrong cause for the margin miss, and the jitter
       estimate took the half-period hold and a nominal 300 ps reset.
     - erodes the stretch row's meaning
     - doc/model.md states the cause: the worst point at ss_hot is band 1 at
       N = 14, a band the search does not keep, locked on its floor at
       0.482 V, where its crossover nears the filter zero. At tt and
       ff_cold the worst is a kept band at the highest crossover. Each
       curve is read every 10 mV near its ends, Icp comes from three lock
       levels, and the jitter takes the sampled loop gain and the measured
       reset.
     - The model bench's phase_margin_deg beside phase_margin_kept_deg, and
       its jitter_ps.

   * - 43
     - Op-amp A's offset set most of the static phase error's spread. At tt
       and code 1, 20 seeds put steer 3.9 mV rms from vref (worst 7.8 mV), at
       3.2 ps a millivolt, beside the 30 ps limit. The mismatch samples read
       the sources alone.
     - erodes phase error
     - Op-amp A has a cell of its own, cp_amp_a, with input pairs of four
       times the area and degenerated folded sources and mirror. A
       development deck of 20 seeds puts its offset at 1.61 mV rms at tt,
       against 4.33 mV before (doc/failures/pump-amp-a-offset.md).
     - Bench ``pump``'s 20 samples at tt print steer less vref from the charge
       deck and the static phase error it implies at the loop's Icp. Row
       pump_offset_phase_error (at most 18 ps) and row
       phase_error_typical_share (the loop bench at tt, at most 12 ps) add to
       the specification's 30 ps.
   * - 52
     - Growing the shared op-amp cell by gate area would have put about 1 pF
       on vref and moved op-amp B's mirror pole near 10 MHz.
     - blocks the fix of 43
     - cp_amp stays as it was for op-amp B. cp_amp_a cuts the loads' share
       by source degeneration, and vref's holding and sampling capacitors
       went to 784 and 190 fF together, so vref keeps about four times the
       input gates on it.
     - Bench ``pump``'s op-amp margins at every code (amp_a_pm_code0_deg to
       amp_a_pm_code3_deg and op-amp B's beside them), row scf_tracking and
       rows wake_steer and wake_vref.
   * - 44
     - At ss, 1.71 V and -40 °C the filter's standard-Vt PMOS halves and the
       small NMOS halves both stopped conducting near 1 V, so vref stayed
       12.8 mV off vctrl 2.9 us after a 20 mV start, and the loop settled at
       +89.0 ps after the step to N = 17.
     - blocks pump mismatch
     - Every PMOS half of the filter's switches and dummies is low-Vt, the
       sampling and sharing switches at the low-Vt minimum length of 0.35 um.
       A standard PMOS held off on vref makes up the sidewall leakage the
       low-Vt halves lost (doc/failures/cp_scf-switch-mid-rail-cold.md).
     - Row scf_tracking at both temperature ends of every corner, the model
       bench's leak run (droop of vref through row relock_time), and row
       phase_error at both temperature ends of every corner.
   * - 45
     - The pump bench tied vref to vctrl at every sweep point and started its
       one filter run settled, so a filter that did not conduct read 0.0 mV.
     - blocks the pump rows' meaning
     - A filter bench runs cp_scf and its clocks alone on a forced vctrl,
       with vref started 20 mV above and below at every 0.1 V from 0.45 to
       1.3 V (doc/failures/pump-bench-filter-unseen.md). The mismatch sweep
       keeps its tie, and says beside it that row scf_tracking holds the
       filter's own tracking.
     - Bench ``pump``'s filter row (row scf_tracking) at both temperature ends
       of every corner.
   * - 54
     - A row of 50 periods to 1 mV judged switch settling by a count chosen by
       hand, and would have added about 40 us of pump simulation a corner.
       The low-Vt halves also broke the equal-width leakage balance on vref.
     - erodes the fix of 45
     - The row fits each start's fraction of the error removed per period
       from its first 10 periods and holds the slowest at least half the
       capacitor ratio Cs/(Cs+Ch), so vref's lag stays under about 9
       periods, and doc/model.md says why the model leaves vref out. The
       leakages on vref are balanced again and the leak run rerun.
     - Row scf_tracking, and the model bench's leak run at every corner.
   * - 46
     - In standby op-amp A's bias, first stage and steer floated. At the wake
       its output drove steer before its first stage held the sink, so steer
       was 209 mV above vctrl at the release at ss, 1.71 V and -40 °C, and the
       input pair dragged vref by up to -35 mV.
     - erodes relock
     - Op-amp A stays closed on steer through standby, with its bias and
       first stage running and its output stage at a quarter of its running
       current (doc/failures/pump-amp-a-standby.md). The pump's standby
       current rose from 166 to 299 uA at tt (model bench).
     - Bench ``standby`` wakes the pump through its clamp wait from 100 us of
       standby at 0.45, 0.875 and 1.3 V with the measured droop, and rows
       wake_steer and wake_vref (at most 3 mV) hold steer and vref less
       vctrl at the release at both temperature ends of every corner, and at
       tt with op-amp A's offset forced to +5 and -5 mV.
   * - 51
     - Biased in standby with its output off and steer parked on rep, op-amp A
       would be open loop, and which way it railed would follow each part's
       offsets.
     - blocks the fix of 46
     - No park switch on steer. The output stage keeps a quarter of its
       current, so op-amp A stays closed. An eighth left steer 0.97 mV off
       vref at ff, 1.89 V and 125 °C.
     - Rows wake_steer and wake_vref, with the forced offsets at tt, and the
       pump bench's amp_a_standby_error_mv and amp_a_standby_pm_deg.
   * - 55
     - The loop rows ran only at each corner's own temperature, and the loop
       bench reads two lock levels a corner. At ss, 1.71 V and -40 °C the
       loop settled at +89.0 ps after the step to N = 17, and near the top of
       the range a second cause remained.
     - blocks phase error
     - The loop rows run at both temperature ends of every corner. The pump
       bench adds a range row from the pump's net charge per period over
       Icp, with the PFD driving in-phase edges and vref from its own
       filter. The loop bench's settling runs may now run to 250 and 400
       cycles, past the 174 that the divide step takes at ss and -40 °C.
       Near the top of the range when slow and cold only the PMOS switch
       halves conduct. PMOS dummies at 0.7 of their switch mended that but
       added 42 ps to the loop's error at ff and 125 °C, so they are back at
       half (doc/failures/pump-range-top-cold.md). The switches' channel
       charge gave a net charge a period that does not scale with Icp and
       missed at the low codes when fast, so the switches, the replica's
       switches and the dummies are at 0.3 of their old width
       (doc/failures/pump-switch-charge.md). The range row runs each point
       from its own operating point, where a point entered from the one
       before did not always settle (doc/failures/pump-range-bench-cost.md).
     - Row phase_error at both temperature ends of every corner, and row
       pump_phase_error (at most 30 ps) at every 0.1 V from 0.45 to 1.3 V at
       the loop's code and at every code at 0.45, 0.875 and 1.3 V.
   * - 56
     - The 150 CPU minute budget could not hold the coverage the
       specification's range needs.
     - erodes the CI budget
     - One clean-clone run within 60 minutes of wall time on 8 cores and 300
       bench CPU minutes, without narrowing a row, sweep, corner or sample
       count. The range row's points run from their own operating points,
       and the preset fault stands on wake_vref, whose runs cost less than
       the model bench's.
     - The README records the clean-clone CI run's wall time and bench CPU.
       The savings tried are in doc/failures/pump-range-bench-cost.md and
       doc/failures/bench-cost.md (pending, ci_budget).
   * - 47
     - The retry reran the search that failed. With band 4's curve flat 0.5%
       off the target the search and its retry kept band 4, cal_fail rose
       and the loop never relocked, though a neighbouring band would lock.
     - erodes calibration
     - At the acquire timer's end the logic reads the sign of the frequency
       error from the divided count over the timer's 256 periods, and the
       retry steps one code the way that corrects it. After cal_fail
       acquisition returns to the search's code (doc/failures/
       logic-retry-repeats-search.md).
     - Logic cases lasting_error_fast and lasting_error_slow, each a relock
       within 20 us of the loss. The first case of the finding, where band
       4's curve moved alone and the count points away from the band that
       would lock, stays in as the listed miss
       lasting_error_band_moved_alone (pending, logic_band_moved_alone).
   * - 53
     - A retry that left out the failed code would throw away the only band
       that reaches, band 7 at ff, 1.89 V and 125 °C with N = 12 to 14 and
       band 0 at ss, 1.71 V and -40 °C with N = 17 and 18.
     - blocks the fix of 47
     - The retry keeps the code when the count shows no error or when the
       step would pass an end code.
     - Logic cases only_band7_timer_miss_by_curve, _by_lock_ok and the two
       band 0 cases, each under a forced timer miss, which keep the end code
       and lock. tests/test_sequence.py holds the model's retry to the
       Icarus run.
   * - 48
     - A lock flagged on the acquire timer's last edge was thrown away and
       retried, and cal_fail rose with locked on the retry. The timer was
       sized from an older model figure.
     - erodes the lock flag
     - The timer's expiry leaves out an edge on which lock_detect sets
       locked, in the RTL and the model alike. The model bench prints its
       worst acquisition (acquire_cycles, 121 at ss_hot), which the timer's
       comment and doc/logic.md cite (doc/failures/logic-timer-last-edge.md).
     - Logic cases lock_on_timer_last_edge, lock_one_edge_before_timer_end,
       lock_one_edge_after_timer_end and the two retry cases, and
       tests/test_sequence.py at that edge.

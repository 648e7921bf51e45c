Impelo datasheet
================

Impelo is an integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a
50 MHz reference by N = 12 to 18 and drives the sampling switch of a 10-bit
converter at 600 to 900 MHz. The pump is a Jae-Shin Lee clamped pump: each
current source feeds the output through a series transmission gate, its drain
is held at the control voltage by op-amp A while the gate is off, and op-amp B
trims the down sources so that a replica branch balances at the same voltage.
A switched-capacitor filter makes that voltage (vref) by averaging vctrl at
the reference rate.

Every figure below is from ngspice on the schematic (no block is drawn yet),
and names the bench and corner that made it. Corners are tt (1.8 V, 27 C),
ss_hot (1.71 V, 125 C, high R and C) and ff_cold (1.89 V, -40 C, low R and C).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port of pll.spice
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.8 V, 5% either way
   * - ref
     - in
     - 50 MHz reference
   * - clk_adc
     - out
     - sampling clock to the converter's switch
   * - div
     - out
     - divided clock, to the PFD and the control logic
   * - lock_ok
     - out
     - high for a reference period whose up/dn difference stayed under about
       100 ps, low while pfd_en is low
   * - s0 to s2
     - in
     - swallow count S = N - 12
   * - band0 to band2
     - in
     - band code, a higher code is a lower frequency
   * - icp0, icp1
     - in
     - pump current, 25 uA times (1 + code)
   * - stby
     - in
     - standby: ring, pump, op-amps and phase clocks off, pump output high
       impedance
   * - pfd_en
     - in
     - low holds the PFD in reset with every pump switch open
   * - preset
     - in
     - ties vctrl and vref to the buffered mid-rail level
   * - div_rst
     - in
     - holds the counters and the prescaler in reset

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Devices
     - Notes
   * - Bias
     - bias.spice
     - 25 MOSFETs
     - beta multiplier with start-up; icp_ref is 0.8 V (a supply ratio) over
       res_high_po, so Icp R holds within 5.5% over the corners
       (benches/bias_bench.py)
   * - PFD
     - pfd.spice
     - 120 MOSFETs
     - static flip-flops, reset through two inverters, matched true and
       complement drives, lock window cell (a development run, not kept in
       the project, gave reset pulses of 230 ps at tt and 330 ps at ss_hot)
   * - Pump core
     - cp_core.spice
     - 85 MOSFETs
     - sources of 120 um2, transmission-gate switches, steering and replica
   * - Pump op-amp
     - cp_amp.spice
     - 28 MOSFETs, used twice
     - nfet_01v8 and pfet_01v8_lvt input pairs into a folded cascode
   * - Switched-capacitor filter
     - cp_scf.spice
     - 58 MOSFETs
     - 100 fF sampling and 400 fF holding MIM, non-overlapping phases
   * - Loop filter
     - lpf.spice
     - 1 resistor, 16 MIM
     - R = 15.7 kOhm, C1 = 25.9 pF, C2 = 0.87 pF (1.04 pF with the node's
       parasitics)
   * - Oscillator
     - vco.spice
     - 101 MOSFETs, 105 MIM
     - three-stage current-starved ring, graded 3-bit bank of about 14% a step
   * - Prescaler
     - presc.spice
     - 40 MOSFETs
     - TSPC divide by 2 or 3
   * - Counters
     - divctl.spice
     - 203 MOSFETs
     - P = 6 program counter and S = 0 to 6 swallow counter, written by
       circuits/divctl.py
   * - Buffer
     - clkbuf.spice
     - 8 MOSFETs
     - four tapered inverters into the sampling switch

Results
-------

The figures of the rows come from the clean-clone CI run (``signoff run
signoff/impelo.toml``) of the committed design, on the schematic.

Oscillator (ring bench)
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Lowest band at 0.45 V (MHz)
     - at most 600
     - 389.3
     - 256.7
     - 554.6
   * - Highest band at 1.3 V (MHz)
     - at least 900
     - 1438.5
     - 1024.1
     - 2024.4
   * - Smallest neighbour overlap (% of a span)
     - at least 10
     - 54.2
     - 44.5
     - 65.6
   * - Gain of band 3 (MHz/V)
     -
     - 369
     - 231
     - 642

The gain of one band moves about 2.8 times between ss_hot and ff_cold, far
more than the 0.7 to 1.4 times the loop was planned for. The band step is
about 14%, because seven equal steps of 17% would span more than the whole
range (doc/failures/vco-band-step.md).

Pump (pump bench, icp code 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Worst mismatch over 0.45 to 1.3 V (%)
     - at most 1
     - 0.216
     - 0.454
     - 0.116
   * - Icp (uA)
     -
     - 48.9
     - 39.2
     - 61.1
   * - Op-amp A gain (dB) and margin (deg)
     -
     - 69.6, 60.6
     - 68.3, 56.4
     - 69.6, 61.5
   * - Op-amp B gain (dB) and margin (deg)
     -
     - 74.0, 68.9
     - 71.8, 65.5
     - 74.1, 70.3
   * - Worst switch drop (mV)
     -
     - 22.4
     - 24.1
     - 19.3
   * - Pump power with op-amps (mW)
     -
     - 0.63
     - 0.55
     - 0.75

The stretch row on a fixed-seed mismatch run is unmet: the worst of 20
samples at tt is 3.22% against 3%, and the median is about 1%. It gates
nothing.

Closed loop (loop bench)
~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench runs two transients at once on the whole transistor loop. The
phase run releases the loop from its preset band and vctrl with about 1 ns of
phase error and runs 70 reference cycles. The divide run releases it in phase
at N = 16, changes N to 17 five cycles later and runs 100 more. Neither run
locks from the release yet, because the bench releases the PFD just before a
reference edge and the kick swings the phase error by up to 8 ns
(doc/failures/loop-lock-window.md). doc/lock_transient.png shows both runs at
tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Band and preset vctrl (V)
     -
     - 3, 0.861
     - 1, 0.963
     - 6, 0.910
   * - Gain at the N = 17 point (MHz/V)
     -
     - 442.6
     - 268.9
     - 593.8
   * - Phase error at the first divided edge (ps)
     -
     - -988.6
     - 307.3
     - not read
   * - Locked (both runs)
     - 1
     - 0
     - 0
     - not read
   * - Relock after N from 16 to 17 (us)
     -
     - 0.86
     - none
     - not read
   * - lock_ok while pfd_en is low (V)
     - at most 0.18
     - 0.000
     - 0.000
     - not read
   * - CPU of both runs (s)
     -
     - 6528
     - 5536
     - not read

The ff_cold loop run of that CI run was stopped at the 75-minute limit then
in force, so its cells say not read. The limit is now 100 minutes. Static phase error and spur are measured only in lock, so they have no
figure yet. The open-loop pump bench predicts a static phase error of -39 ps
at tt and about -75 ps at ss_hot (doc/failures/pump-static-phase-error.md).

Power (power bench, tt, N = 18, started in lock)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop starts at its preset band and vctrl, 0.836 V in band 2, and
settles for four reference cycles before ten are averaged. The oscillator
runs at 896.1 MHz there, 0.4% under 900 MHz, because the preset comes from a
curve interpolated between 50 mV points.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - Bias
     - 0.209
   * - PFD
     - 0.039
   * - Pump with op-amps and switched-capacitor filter
     - 0.665
   * - Oscillator
     - 1.049
   * - Prescaler
     - 0.074
   * - Counters
     - 0.086
   * - Buffer into the sampling switch
     - 0.584
   * - Total (limit 14)
     - 2.707

Not measured yet
~~~~~~~~~~~~~~~~

Jitter, cold lock and relock times and the phase margin over corners need the
model bench, which is not built. The model is not yet compared with the
transistor loop. Nothing is drawn, so no figure is from an extracted layout.

Control logic
-------------

The control logic is not built yet. It will hold these rules, which came from
reading the plan:

- A band-valid flag is cleared when a search starts and set when it ends. A
  wake from standby with the flag clear goes to preset and a new search, so a
  standby in mid-search cannot leave the loop on an unfinished trial band.
- Loss of lock is declared when lock_ok has been low for 32 consecutive
  reference periods, as well as when the 64-cycle count is off by two, so a
  lasting error under 1/64 is caught.
- lock_detect keeps its counters clear while pfd_en is low, so locked needs 20
  good comparisons made after the PFD was released. The PFD already holds
  lock_ok low while pfd_en is low.

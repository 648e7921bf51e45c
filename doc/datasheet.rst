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
   * - PFD
     - pfd.spice
     - 120 MOSFETs
     - static flip-flops, reset through about 230 ps (tt) to 330 ps (ss_hot),
       matched true and complement drives, lock window cell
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

RESULTS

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

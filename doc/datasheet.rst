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
     - P = 6 program counter and S = 0 to 6 swallow counter
   * - Buffer
     - clkbuf.spice
     - 8 MOSFETs
     - four tapered inverters into the sampling switch

Results
-------

The figures of the rows come from the clean-clone CI run (``signoff run
signoff/impelo.toml``) of the committed design, on the schematic. The range
and pump rows run at -40 and 125 C at each corner's process and supply.

Oscillator (ring bench)
~~~~~~~~~~~~~~~~~~~~~~~

The ring bench measures only the two ends of each band, which is what the
rows need.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Lowest band at 0.45 V (MHz, at most 600)
     - Highest band at 1.3 V (MHz, at least 900)
     - Smallest overlap (% of a span, at least 10)
   * - tt process and supply, -40 C
     - 326.6
     - 1377.3
     - 64.5
   * - tt process and supply, 125 C
     - 411.0
     - 1450.3
     - 44.8
   * - ss_hot process and supply, -40 C
     - 196.6
     - 947.5
     - 62.6
   * - ss_hot process and supply, 125 C
     - 256.7
     - 1020.3
     - 44.3
   * - ff_cold process and supply, -40 C
     - 554.6
     - 2020.3
     - 65.6
   * - ff_cold process and supply, 125 C
     - 659.4
     - 2048.3
     - 44.5

At ff and 125 C the lowest band starts over 600 MHz, because the floor
current follows the beta multiplier and grows by half when hot
(doc/failures/vco-range-fast-hot.md). The band step is about 14%, because
seven equal steps of 17% would span more than the whole range
(doc/failures/vco-band-step.md).

Pump (pump bench, icp code 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Worst mismatch over 0.45 to 1.3 V (%, at most 1)
     - Icp (uA)
   * - tt process and supply, -40 C
     - 0.167
     - 49.7
   * - tt process and supply, 125 C
     - 0.280
     - 46.7
   * - ss_hot process and supply, -40 C
     - 0.238
     - 41.4
   * - ss_hot process and supply, 125 C
     - 0.454
     - 39.1
   * - ff_cold process and supply, -40 C
     - 0.116
     - 61.1
   * - ff_cold process and supply, 125 C
     - 0.314
     - 57.0

The stretch row on a fixed-seed mismatch run is unmet: the worst of 20
samples at tt is 3.22% against 3%. It gates nothing. The pump bench also
prints each op-amp's gain and margin and each switch's drop beside the
mismatch.

Whole transistor loop (lock bench, tt)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock bench releases the whole transistor loop from its preset band and
vctrl as the sequencer will. pfd_en rises 0.3 ns after a reference edge, and
div_rst falls 0.75 ns before it, so the first divided edge lags the next
reference edge by about 1 ns. The ring's phase when div_rst falls moves that
edge by up to one oscillator period, so the bench prints the error it starts
from. doc/lock_transient.png shows the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Band and preset vctrl (V)
     - 3, 0.862
   * - Phase error at the first divided edge (ps)
     - 1161.5
   * - Locked (row lock_typical)
     - 1
   * - Lock flagged after the release (us)
     - 0.96
   * - Mean phase error of the last 20 edges (ps)
     - -44.3
   * - CPU (s)
     - 1694

Split loop (loop bench)
~~~~~~~~~~~~~~~~~~~~~~~

The settling runs keep the PFD, the pump, the loop filter and the bias as
transistors. The oscillator and dividers are a behavioural integrator of
f(vctrl)/N, fitted at the corner to the preset band's measured curve, with a
delay line for the dividers' measured latency and the kit inverters driving
the PFD. The oscillator's own V-to-I stage stays on vctrl as its load. The
static phase error is the error at which each of the last 20 periods would
balance (its error less its net charge over Icp), because the tails still
settle with the filter zero. Ten reference cycles on the whole transistor
loop, started in lock, check the count and the sign of the correction. The
model figures compare the sampled model, run with the corner's measured Icp,
R, C1, C2 and curve, against the settling runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Locked (row lock)
     - 1
     - 1
     - 0
     - 1
   * - Static phase error (ps)
     - at most 30
     - 50.71
     - none
     - 37.25
   * - Balance at N = 16 (ps)
     - 
     - -18.8
     - -92.8
     - -18.1
   * - Balance at N = 17 (ps)
     - 
     - -50.7
     - -146.1
     - -37.2
   * - Reference spur (dBc)
     - at most -35
     - -52.9
     - none
     - -50.6
   * - Phase step settling, runs and model (us)
     - 
     - 0.42, 0.36
     - 0.54, 0.46
     - 0.32, 0.30
   * - Divide step settling, runs and model (us)
     - 
     - 0.58, 0.48
     - 0.92, 0.76
     - 0.44, 0.36
   * - Model against runs, settling (%)
     - at most 20
     - 17.2
     - 17.4
     - 18.1
   * - Model against runs, overshoot (%)
     - at most 20
     - 16.3
     - 24.5
     - 8.4
   * - lock_ok while pfd_en is low (V)
     - at most 0.18
     - 0.000
     - 0.000
     - 0.000
   * - Ten cycles: count and right sign
     - 16, 1
     - 16 to 16, 1
     - 16 to 16, 1
     - 16 to 16, 1
   * - Divider latency (ns)
     - 
     - 1.54
     - 1.79
     - 1.36
   * - Icp up (uA), R (kOhm), C1 (pF)
     - 
     - 48.8, 15.67, 25.88
     - 38.8, 18.71, 29.13
     - 60.9, 13.09, 22.87
   * - CPU (s)
     - 
     - 1051
     - 983
     - 1145

At ss_hot the static phase error balances beyond the 100 ps window after the
divide step, so that corner neither holds lock nor gives a spur figure
(doc/failures/loop-static-phase-error.md). The model settles sooner and
overshoots less than the runs, because it takes the pump's DC current and has
no loop latency (doc/failures/model-pump-gain.md).

Power (power bench, tt, N = 18, started in lock)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop starts at its preset band and vctrl and settles for four reference
cycles before ten are averaged.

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
     - 1.050
   * - Prescaler
     - 0.074
   * - Counters
     - 0.086
   * - Buffer into the sampling switch
     - 0.586
   * - Total (limit 14)
     - 2.710

Not measured yet
~~~~~~~~~~~~~~~~

Jitter, cold lock and relock times, the bandwidth and the phase margin over
corners need the model bench, which is not built. Nothing is drawn, so no
figure is from an extracted layout.

Control logic
-------------

The control logic is synthesisable SystemVerilog in rtl/, clocked by the
50 MHz reference. After reset it waits 50 cycles for the bias, presets vctrl,
C1 and vref to mid-rail for 25 cycles, and searches the band with three
binary trials of 32 cycles and then the code found and one neighbour over 64
cycles, keeping the count nearer the target. It then releases the PFD and the
divider on one reference edge. Locked rises after 20 consecutive lock_ok
periods, and falls after 32 periods with lock_ok low or a 64-cycle count off
by two or more, which sends the loop back to preset and search. Standby keeps
the band with a band-valid flag, so a wake waits 10 cycles for the clamps and
relocks without a search unless the search was interrupted or N was written
meanwhile. doc/logic.md describes the design.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - in
     - 1
     - 50 MHz reference
   * - rst_n
     - in
     - 1
     - reset, active low, released on the second clk edge after it rises
   * - addr, wdata, we
     - in
     - 2, 8, 1
     - register write port, taken on the rising edge of clk
   * - rdata
     - out
     - 8
     - register at addr
   * - div, lock_ok
     - in
     - 1, 1
     - divided clock and the PFD's window flag
   * - band, s, icp
     - out
     - 3, 3, 2
     - band code, S = N - 12 and pump code
   * - stby, pfd_en, preset, div_rst
     - out
     - 1 each
     - standby, PFD release, mid-rail preset and divider reset
   * - locked, cal_fail
     - out
     - 1, 1
     - lock flag, and a search that ended at an end code with no lock since

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Meaning
   * - 0
     - DIVIDE
     - 4:0
     - 16
     - N from 12 to 18. Other values are dropped. A write searches again
   * - 1
     - BAND
     - 7, 2:0
     - 0
     - band override on and its code. A write restarts from preset
   * - 2
     - CONTROL
     - 5:4, 0
     - 0x10
     - pump code and standby
   * - 3
     - STATUS
     - 5:3, 2, 1, 0
     -
     - band in use, searching, cal_fail, locked (read only)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Failing cases (row logic_bench)
     - 0
     - 0 of 26
   * - Output bits unknown after reset (row logic_reset)
     - 0
     - 0
   * - Cold lock, N = 12 to 18, tt band ends at -40 and 125 C
     - 10 us
     - 6.70 to 8.12 us
   * - Relock after 100 us of standby
     - 2 us
     - 0.64 us
   * - Loss after a 1% frequency error
     - lost
     - 0.70 us
   * - Steady 150 ps error
     - never locked
     - never locked

The figures come from a development run of the logic bench (signoff sim at
tt), which runs the RTL in Icarus around impelo/plant.py with the ring
bench's tt band ends on the schematic, not from a transistor run.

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
or from the loop model fed by schematic runs, and names the bench and corner
that made it. Corners are tt (1.8 V, 27 C),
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
     - ties vctrl, C1 and vref to the buffered mid-rail level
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
     - 38 MOSFETs, 14 resistors, 9 pnp
     - beta multiplier with start-up at four times the mirror current for low
       noise. A current-mode bandgap sets 0.756 V over three units of the
       filter resistor, so Icp R holds within 0.7% over the supply at tt
       (benches/bias_bench.py)
   * - PFD
     - pfd.spice
     - 120 MOSFETs
     - static flip-flops, reset through two inverters, matched true and
       complement drives, lock window cell
   * - Pump core
     - cp_core.spice
     - 107 MOSFETs, 2 MIM
     - sources of 120 um2, transmission-gate switches with two-stage drives
       matched within 10 ps, 1 pF on the steering node, replica
   * - Pump op-amp
     - cp_amp.spice
     - 27 MOSFETs, used twice
     - nfet_01v8 and pfet_01v8_lvt input pairs into a folded cascode, 0.8 pF
       Miller capacitor with a 3.3 kOhm zero resistor
   * - Switched-capacitor filter
     - cp_scf.spice
     - 60 MOSFETs, 2 MIM
     - 100 fF sampling and 400 fF holding MIM, non-overlapping phases, preset
       switches for vref and C1
   * - Loop filter
     - lpf.spice
     - 1 resistor, 21 MIM
     - R = 10.0 kOhm, C1 = 40.1 pF, C2 = 1.43 pF drawn (1.666 pF with every
       load, loop bench at tt)
   * - Oscillator
     - vco.spice
     - 103 MOSFETs, 3 resistors, 107 MIM
     - three-stage current-starved ring, graded 3-bit bank of about 14% a
       step, floor current filtered by two RC sections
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
signoff/impelo.toml``) of commit 8359990, on the schematic. The CI run of
commit 7bcf3cb, which runs four benches at once in place of eight, printed
the same figures, with fewer CPU seconds than the tables give. The range and pump
rows run at -40 and 125 C at each corner's process and supply.

The tables below have not been brought up to the clean-clone CI run of commit
c7bf2e1 yet. That run changed the pump (op-amp A's output bias, the mirror and
op-amp B through standby), the bias start-up, the lock and drift benches' time
steps and the preset level, and the README's results table gives its figures
for every row, also from the schematic.

Oscillator (ring bench)
~~~~~~~~~~~~~~~~~~~~~~~

The ring bench measures only the two ends of each band, which is what the
rows need. The model bench measures the whole curves.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Lowest band at 0.45 V (MHz, at most 600)
     - Highest band at 1.3 V (MHz, at least 900)
     - Smallest overlap (% of a span, at least 10)
   * - tt process and supply, -40 C
     - 213.0
     - 1380.2
     - 46.6
   * - tt process and supply, 125 C
     - 341.1
     - 1489.0
     - 30.8
   * - ss_hot process and supply, -40 C
     - 124.6
     - 965.3
     - 50.1
   * - ss_hot process and supply, 125 C
     - 215.5
     - 1072.3
     - 32.8
   * - ff_cold process and supply, -40 C
     - 370.5
     - 1994.7
     - 42.1
   * - ff_cold process and supply, 125 C
     - 551.3
     - 2053.3
     - 29.8

Band 7 drops 32 of its 77 uA of floor current, because the floor follows the
beta multiplier and grows by half when hot, which would put the lowest band
over 600 MHz at ff and 125 C (doc/failures/vco-range-fast-hot.md). The band
step is about 14%, because seven equal steps of 17% would span more than the
whole range (doc/failures/vco-band-step.md).

Every off bank plate has a minimum PMOS keeper from vdd, biased in
subthreshold from its own diode, which holds the top of the plate's swing at
vdd so the switch's junction stays reverse-biased. In standby the floor sink
is parked in a replica of pbias's diode, so its drain does not step at the
wake. Without them the ring drifted by 3000 ppm at tt and 4100 ppm at ss_hot
from 0.5 to 3 us after a wake (doc/failures/vco-wake-drift.md).

Drift after a wake (drift bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench wakes the ring from standby with vctrl held, with its bias,
prescaler and buffer, and compares its mean frequency over 100 ns windows at
0.5 and 3 us after the wake. The time step is held at 30 steps a cycle and a
line is fitted through each window's edges, so the step reads the frequency
about 0.3% low in both windows alike and the drift stands. It runs band 0 at mid-rail,
where every group is off, and the band the loop uses at N = 16 at its preset
level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Band 0 at 0.875 V, at 0.5 us (MHz)
     -
     - 1214.11
     - 938.71
     - 1574.40
   * - Band 0 drift (ppm)
     -
     - -0.1
     - -0.1
     - -5.3
   * - Loop's band and its level (V)
     -
     - 3, 0.840
     - 1, 0.837
     - 6, 0.903
   * - Loop's band drift (ppm)
     -
     - -1.2
     - -5.5
     - 1.1
   * - Worst drift (ppm, row ring_drift)
     - at most 100
     - 1.2
     - 5.5
     - 5.3
   * - CPU (s)
     -
     - 1011
     - 873
     - 1170

Pump (pump bench, icp code 1)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Worst mismatch over 0.45 to 1.3 V (%, at most 1)
     - Icp (uA)
     - Switch gate skew (ps)
   * - tt process and supply, -40 C
     - 0.165
     - 49.9
     - 10.2
   * - tt process and supply, 125 C
     - 0.285
     - 46.9
     - 7.3
   * - ss_hot process and supply, -40 C
     - 0.201
     - 43.8
     - 8.7
   * - ss_hot process and supply, 125 C
     - 0.376
     - 41.1
     - 8.0
   * - ff_cold process and supply, -40 C
     - 0.125
     - 58.4
     - 7.0
   * - ff_cold process and supply, 125 C
     - 0.325
     - 55.0
     - 6.4

The stretch row on a fixed-seed mismatch run is met: the worst of 20 samples
at tt is 2.245% against 3%. The pump bench also prints each op-amp's gain and
margin and each switch's drop beside the mismatch.

Preset (preset bench)
~~~~~~~~~~~~~~~~~~~~~

The split loop starts from 0 V with the supply, waits 50 reference cycles for
the bias and holds preset for 25. The row reads vctrl, C1 and vref against
vmid when the first band trial starts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Worst error at the first trial (mV)
     - at most 10
     - 0.78
     - 5.12
     - 0.22
   * - Settled within 10 mV after preset rises (us)
     -
     - 0.324
     - 0.410
     - 0.234
   * - CPU (s)
     -
     - 29
     - 27
     - 31

Whole transistor loop (lock bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock bench releases the whole transistor loop from its preset band and
vctrl as the sequencer will, at every corner. pfd_en rises 0.3 ns after a
reference edge, and the first divided edge lags the next reference edge by
1 ns. div_rst falls at one fixed time, and the corner's divider latency and
the ring's phase then place the first divided edge in whole oscillator
periods. A pre-run of the same deck to 130 ns finds that edge, and the main
run moves the reference and pfd_en by the difference. The bench fails when
the first error is not 1 ns within 0.2 ns. The run pauses half a period
after every reference edge, checks the bench's own flag (20 edges in a row
within 100 ps) on the last edge pair, and stops 22 periods after it holds. The tracking error
is the mean of the 20 edges after the flag, which still move with the filter
zero's slow tail. doc/lock_transient.png shows the tt run below. Row lock
reads locked at every corner, and row lock_typical reads it at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band and preset vctrl (V)
     - 3, 0.840
     - 1, 0.837
     - 6, 0.903
   * - Divider latency beyond 16 ring cycles (ns)
     - 1.634
     - 1.242
     - 0.683
   * - Phase error at the first divided edge, pre-run (ps)
     - 826.5
     - 413.8
     - -101.3
   * - Reference shift (ps)
     - -173.5
     - -586.2
     - -1101.3
   * - Phase error at the first divided edge (ps)
     - 997.8
     - 991.2
     - 988.8
   * - Locked (rows lock and lock_typical)
     - 1
     - 1
     - 1
   * - Lock flagged after the release (us)
     - 0.52
     - 0.86
     - 0.50
   * - Tracking error, 20 edges after the flag (ps)
     - -13.5
     - -21.1
     - -1.8
   * - Run stopped after the release (us)
     - 1.35
     - 1.39
     - 1.31
   * - CPU (s)
     - 1064
     - 1038
     - 1078

Before the ring's bank keepers, ``signoff sim`` runs of commit 91dbe0c
flagged lock at 0.90 us at tt with a tracking error of -41.2 ps, and ss_hot
did not lock within 90 cycles, because the loop tracked the ring's drift
after the wake.

Split loop (loop bench)
~~~~~~~~~~~~~~~~~~~~~~~

The settling runs keep the PFD, the pump, the loop filter and the bias as
transistors. The oscillator and dividers are a behavioural integrator of
f(vctrl)/N, fitted at the corner to the preset band's measured curve, with a
delay line for the dividers' measured latency and the kit inverters driving
the PFD. The oscillator's own V-to-I stage stays on vctrl as its load. The
static phase error is the error at which each of the last 20 periods would
balance (its error less its net charge over Icp), because the tails still
settle with the filter zero. The model figures compare the sampled model, run with the corner's measured Icp,
R, C1, C2 and curve, against the settling runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Locked, both settling runs
     -
     - 1
     - 1
     - 1
   * - Static phase error (ps)
     - at most 30
     - 8.69
     - 19.21
     - 7.70
   * - Balance at N = 16 (ps)
     -
     - -0.52
     - 1.13
     - 7.70
   * - Balance at N = 17 (ps)
     -
     - -8.69
     - -19.21
     - 3.54
   * - Reference spur (dBc)
     - at most -35
     - -54.5
     - -55.9
     - -53.9
   * - Phase step settling, runs and model (us)
     -
     - 0.50, 0.52
     - 0.62, 0.62
     - 0.40, 0.44
   * - Divide step settling, runs and model (us)
     -
     - 0.72, 0.66
     - 1.00, 0.92
     - 0.56, 0.50
   * - Model against runs, settling (%)
     - at most 20
     - 8.3
     - 8.0
     - 10.7
   * - Model against runs, overshoot (%)
     - at most 20
     - 14.7
     - 15.2
     - 10.8
   * - lock_ok while pfd_en is low (V)
     - at most 0.18
     - 0.000
     - 0.000
     - 0.000
   * - Divider latency (ns)
     -
     - 1.47
     - 1.70
     - 1.36
   * - Icp up (uA), R (kOhm), C1 (pF)
     -
     - 49.0, 9.99, 40.12
     - 41.0, 11.95, 45.03
     - 58.3, 8.35, 35.48
   * - CPU (s)
     -
     - 480
     - 477
     - 498

Loop model (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench gives the sampled loop model its parameters from short
transistor runs at the corner, then runs the band search as the logic does,
cold lock at every N, relock after 100 us of standby from the standby state
with the worst of eight ring phases at wake, the exact sampled loop gain and
the jitter estimate. doc/model.md describes it. The jitter estimate takes the
ring's impulse sensitivity from charge kicks in one transient and its device
noise from .noise at frozen points of the cycle, and shapes the pump, filter
resistor and assumed reference and divider noise by the loop.
doc/phase_noise_tt.png shows the estimate at tt by source. It was drawn by
benches/phase_noise_plot.py from a run of ``benches/jitter_estimate.py tt``
at commit 3912098, which takes the drawn filter and the nominal Icp and gives
9.41 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Jitter, 10 kHz to 25 MHz (ps rms)
     - at most 12
     - 9.77
     - 9.49
     - 9.24
   * - of it the ring's bias rails (ps)
     -
     - 8.35
     - 7.46
     - 7.95
   * - Cold lock from reset, worst N (us)
     - at most 10
     - 7.90 (N = 12)
     - 8.58 (N = 15)
     - 7.48 (N = 15)
   * - Relock after 100 us of standby, worst N (us)
     - at most 2
     - 1.38
     - 1.70
     - 1.16
   * - Bandwidth at N = 16 (MHz)
     - 1.6 to 2.4 at tt
     - 2.329
     - 1.631
     - 3.005
   * - Phase margin, worst N and band (degrees, stretch)
     - at least 55
     - 64.5
     - 60.3
     - 63.4
   * - Oscillator gain at N = 16 (MHz/V)
     -
     - 498.7
     - 347.6
     - 642.0
   * - CPU (s)
     -
     - 337
     - 314
     - 393

The stretch phase margin now holds at every corner. In the CI run of commit
9f6f338, before the ring's bank keepers, it read 45.9 degrees at ff_cold.
At ff_cold the model's search ends at band 7 for N = 12 to 14, still fast at
mid-rail, and the loop then locks in that band. The model bench's cal_fail
figure marks such a search. The logic no longer raises cal_fail there,
because the loop locks within the acquire timer.

Power (power bench, tt, N = 18, started in lock)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop starts at its preset band and vctrl and settles for four reference
cycles before ten are averaged.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - Bias
     - 0.366
   * - PFD
     - 0.044
   * - Pump with op-amps and switched-capacitor filter
     - 0.762
   * - Oscillator
     - 2.461
   * - Prescaler
     - 0.075
   * - Counters
     - 0.088
   * - Buffer into the sampling switch
     - 0.592
   * - Total (limit 14)
     - 4.388

Crossings
~~~~~~~~~

``make crossings`` runs the ring, pump, preset and power benches once, outside
CI, at slow and cold, fast and hot at 1.71 V, and with the passives against
the transistors. Every row held at all four crossings (doc/crossings.rst,
from the runs at commit a6f93fc, schematic). The drift bench has not been run
at the crossings.

Not measured yet
~~~~~~~~~~~~~~~~

Nothing is drawn, so no figure is from an extracted layout, and the logic has
not been through the stock flow.

Control logic
-------------

The control logic is synthesisable SystemVerilog in rtl/, clocked by the
50 MHz reference. After reset it waits 50 cycles for the bias, presets vctrl,
C1 and vref to mid-rail for 25 cycles, and searches the band with three
binary trials of 32 cycles and then the code found and one neighbour over 64
cycles, keeping the count nearer the target. It then releases the PFD and the
divider on one reference edge. Locked rises after 20 consecutive lock_ok
periods, and falls after 32 periods with lock_ok low or a 64-cycle count off
by two or more, which sends the loop back to preset and search. A release
that has not locked within 256 cycles searches again. After a wake that is
the first search, after a search it is one retry, and a retry that does not
lock raises cal_fail while acquire goes on. Standby keeps the band with a
band-valid flag, so a wake waits 10 cycles for the clamps and relocks without
a search unless the search was interrupted, N was written or lock was lost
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
     - lock flag, and a search and its retry that both ran out the acquire
       timer with no lock since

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
     - 0 of 39
   * - Output bits unknown after reset (row logic_reset)
     - 0
     - 0
   * - Cold lock, N = 12 to 18, tt band ends at -40 and 125 C
     - 10 us
     - 6.72 to 8.06 us
   * - Cold lock, N = 12 to 18, ff_cold band curves
     - 10 us
     - 6.38 to 7.60 us
   * - Relock after 100 us of standby
     - 2 us
     - 0.66 us
   * - Loss after a 1% frequency error
     - lost
     - 0.70 us
   * - Steady 150 ps error
     - never locked
     - never locked

The figures come from a development run of the logic bench (signoff sim at
tt), which runs the RTL in Icarus around impelo/plant.py with the ring
bench's tt band ends and the model bench's ff_cold band curves on the
schematic, not from a transistor run.

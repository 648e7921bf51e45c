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
       matched within about 10 ps (switch skew in the pump tables), 1 pF on
       the steering node, replica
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

The figures of the rows come from the clean-clone CI run (``signoff run -j 6
signoff/impelo.toml``) of commit e62df8f, on the schematic. The range, pump
and bias start-up rows run at -40 and 125 C at each corner's process and
supply.

Oscillator (ring bench)
~~~~~~~~~~~~~~~~~~~~~~~

The ring bench measures only the two ends of each band, which is what the
rows need. The model bench measures the whole curves. The table is from the
clean-clone CI run of commit e62df8f, schematic.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Lowest band at 0.45 V (MHz, at most 600)
     - Highest band at 1.3 V (MHz, at least 900)
     - Smallest overlap (% of a span, at least 10)
   * - tt process and supply, -40 C
     - 212.9
     - 1380.1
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
level. The table is from the clean-clone CI run of commit e62df8f, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Band 0 at 0.875 V, at 0.5 us (MHz)
     -
     - 1211.97
     - 937.02
     - 1571.66
   * - Band 0 drift (ppm)
     -
     - 0.2
     - 2.7
     - 0.6
   * - Loop's band and its level (V)
     -
     - 3, 0.840
     - 1, 0.837
     - 6, 0.903
   * - Loop's band drift (ppm)
     -
     - -1.2
     - 0.3
     - -0.1
   * - Worst drift (ppm, row ring_drift)
     - at most 100
     - 1.2
     - 2.7
     - 0.6
   * - CPU (s)
     -
     - 498
     - 426
     - 732

Pump (pump bench, icp codes 0 to 3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench sweeps vctrl from 0.45 to 1.3 V in 50 mV steps at each of the
four current codes, with the phase clocks running, at both temperature ends
of every corner. Row pump_mismatch takes the worst code, which is code 0 at
every corner and temperature. The tables are from the clean-clone CI run of
commit e62df8f, schematic.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Worst mismatch over the codes (%, at most 1), and its vctrl
     - Code 0 (%)
     - Code 1 (%)
     - Code 2 (%)
     - Code 3 (%)
   * - tt process and supply, -40 C
     - 0.028 at 0.45 V
     - 0.028
     - 0.014
     - 0.009
     - 0.006
   * - tt process and supply, 125 C
     - 0.047 at 1.10 V
     - 0.047
     - 0.034
     - 0.028
     - 0.024
   * - ss_hot process and supply, -40 C
     - 0.015 at 1.30 V
     - 0.015
     - 0.007
     - 0.004
     - 0.002
   * - ss_hot process and supply, 125 C
     - 0.038 at 0.50 V
     - 0.038
     - 0.022
     - 0.015
     - 0.012
   * - ff_cold process and supply, -40 C
     - 0.028 at 0.45 V
     - 0.028
     - 0.015
     - 0.010
     - 0.009
   * - ff_cold process and supply, 125 C
     - 0.094 at 0.75 V
     - 0.094
     - 0.078
     - 0.069
     - 0.062

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Icp, code 0 (uA)
     - Code 1 (uA)
     - Code 2 (uA)
     - Code 3 (uA)
     - Switch gate skew (ps)
   * - tt process and supply, -40 C
     - 25.05
     - 49.90
     - 74.71
     - 99.52
     - 10.2
   * - tt process and supply, 125 C
     - 23.53
     - 46.79
     - 69.96
     - 93.07
     - 7.3
   * - ss_hot process and supply, -40 C
     - 21.96
     - 43.76
     - 65.49
     - 87.16
     - 8.7
   * - ss_hot process and supply, 125 C
     - 20.61
     - 41.05
     - 61.45
     - 81.81
     - 8.0
   * - ff_cold process and supply, -40 C
     - 29.30
     - 58.36
     - 87.40
     - 116.51
     - 7.0
   * - ff_cold process and supply, 125 C
     - 27.69
     - 54.90
     - 81.83
     - 108.55
     - 6.4

The bench opens one op-amp loop at a time with the other closed, in the idle
pump at every code and sweep point. The table gives each op-amp's least
low-frequency loop gain and least phase margin over the codes and points.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Op-amp A gain (dB)
     - Op-amp A phase margin (degrees)
     - Op-amp B gain (dB)
     - Op-amp B phase margin (degrees)
   * - tt process and supply, -40 C
     - 87.6
     - 91.8
     - 95.6
     - 70.3
   * - tt process and supply, 125 C
     - 82.1
     - 93.6
     - 88.4
     - 59.1
   * - ss_hot process and supply, -40 C
     - 89.0
     - 91.7
     - 96.3
     - 73.0
   * - ss_hot process and supply, 125 C
     - 83.3
     - 93.4
     - 90.6
     - 61.6
   * - ff_cold process and supply, -40 C
     - 85.6
     - 92.1
     - 93.9
     - 67.6
   * - ff_cold process and supply, 125 C
     - 79.8
     - 92.5
     - 84.6
     - 56.4

Op-amp B's least margin falls at code 0 at every corner and temperature, and
at code 3 it keeps 75.6 to 82.7 degrees. Op-amp A keeps 91.7 to 93.7 degrees
at every code. The stretch row on a fixed-seed mismatch run is met: the worst
of 20 samples at tt, run at code 1, is 2.777% against 3%. The pump bench also
prints each switch's drop, the clamps' errors and each op-amp device's
saturation margin beside the mismatch.

Preset (preset bench)
~~~~~~~~~~~~~~~~~~~~~

The split loop starts from 0 V with a supply that rises over 10 us, and
reset ends as the ramp does. It waits 50 reference cycles for the bias and
holds preset for 25, so the first band trial starts 1.5 us after reset, which
with a band override is also the earliest release. Row preset_settled reads
vctrl, C1 and vref against vmid when the first band trial starts, at each
corner's own temperature. Row bias_start reads icp_ref over the reference
cycle before that against its operating point, at -40 and 125 C. The table is
from the clean-clone CI run of commit e62df8f, schematic.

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
     - 0.412
     - 0.235
   * - icp_ref off its operating point at the earliest release, -40 and
       125 C (%, row bias_start)
     - at most 1
     - 0.000, 0.000
     - 0.000, 0.000
     - 0.000, 0.000
   * - CPU (s)
     -
     - 26
     - 65
     - 32
   * - CPU of the -40 and 125 C runs (s)
     -
     - 29, 44
     - 31, 74
     - 40, 43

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
zero's slow tail. Row lock reads locked at every corner, and row lock_typical
reads it at tt. The table is from the clean-clone CI run of commit e62df8f,
schematic. doc/lock_transient.png shows that run's tt waveforms (drawn by
benches/lock_plot.py).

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
     - 1.309
     - 2.097
     - 1.577
   * - Phase error at the first divided edge, pre-run (ps)
     - 500.6
     - 1260.0
     - 782.4
   * - Reference shift (ps)
     - -499.4
     - 260.0
     - -217.6
   * - Phase error at the first divided edge (ps)
     - 997.7
     - 1000.6
     - 997.9
   * - Locked (rows lock and lock_typical)
     - 1
     - 1
     - 1
   * - Lock flagged after the release (us)
     - 0.74
     - 1.02
     - 0.70
   * - Tracking error, 20 edges after the flag (ps)
     - -20.5
     - -27.4
     - -6.1
   * - Run stopped after the release (us)
     - 1.19
     - 1.47
     - 1.15
   * - CPU (s)
     - 656
     - 654
     - 672

The tracking error is not the static phase error. ``make lock-long`` runs the
same deck at tt on for 6 us, outside CI, and reads the mean error and its
balance (the error less each period's net charge over Icp) over the 20
periods before each whole microsecond and before the run's end. At commit
b9272a3 (schematic, 3079 CPU s, before op-amp A's own cell and the low-Vt
filter switches) the error settles by 2 us.

.. list-table::
   :header-rows: 1

   * - Figure at tt, commit b9272a3
     - ps
   * - Lock bench, tracking error over the 20 edges after the flag
     - -21.1
   * - 6 us run, mean of the 20 periods before 1 us
     - -28.74
   * - 6 us run, mean of the 20 periods before 2 us
     - -9.45
   * - 6 us run, mean of the 20 periods before 5 us
     - -9.03
   * - 6 us run, settled mean (balance) at its end
     - -8.81 (-9.08)
   * - Loop bench, settled (clean-clone CI run of 08b915e, same circuits)
     - 7.81 in magnitude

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
R, C1, C2 and curve, against the settling runs. The table is from the
clean-clone CI run of commit e62df8f, schematic.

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
     - 9.87
     - 23.22
     - 7.23
   * - Balance at N = 16 (ps)
     -
     - -2.20
     - -3.71
     - 7.23
   * - Balance at N = 17 (ps)
     -
     - -9.87
     - -23.22
     - 3.37
   * - Reference spur (dBc)
     - at most -35
     - -54.6
     - -55.9
     - -53.9
   * - Phase step settling, runs and model (us)
     -
     - 0.50, 0.52
     - 0.64, 0.62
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
     - 14.8
     - 15.6
     - 10.6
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
     - 416
     - 402
     - 436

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
9.41 ps. The wake run also times op-amp B's vbn back within 2 mV of its
running level (row replica_settled), and its standby leakage run reads the
pump's own supply current in standby. The table is from the clean-clone CI
run of commit e62df8f, model fed by schematic runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Jitter, 10 kHz to 25 MHz (ps rms)
     - at most 12
     - 9.79
     - 9.52
     - 9.25
   * - of it the ring's bias rails (ps)
     -
     - 8.36
     - 7.47
     - 7.95
   * - Cold lock from reset, worst N (us)
     - at most 10
     - 7.90 (N = 12)
     - 8.58 (N = 15)
     - 7.48 (N = 15)
   * - Relock after 100 us of standby, worst N (us)
     - at most 2
     - 1.38
     - 1.72
     - 1.18
   * - Bandwidth at N = 16 (MHz)
     - 1.6 to 2.4 at tt
     - 2.326
     - 1.629
     - 3.005
   * - Phase margin, worst N and band (degrees, stretch)
     - at least 55
     - 64.4
     - 60.3
     - 63.4
   * - Oscillator gain at N = 16 (MHz/V)
     -
     - 498.4
     - 347.6
     - 642.1
   * - Op-amp B settled after a wake (ns, row replica_settled)
     - at most 200
     - 91.0
     - 105.5
     - 117.1
   * - Pump supply current in standby (uA)
     -
     - 166.0
     - 158.7
     - 183.4
   * - CPU (s)
     -
     - 272
     - 264
     - 310

The stretch phase margin now holds at every corner. In the CI run of commit
9f6f338, before the ring's bank keepers, it read 45.9 degrees at ff_cold.
At ff_cold the model's search ends at band 7 for N = 12 to 15. For N = 12 to
14 that band is still fast at mid-rail, and the loop then locks in that band.
The model bench's cal_fail figure marks such a search. The logic no longer
raises cal_fail there, because the loop locks within the acquire timer.

Power (power bench, tt, N = 18, started in lock)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop starts at its preset band and vctrl and settles for four reference
cycles before ten are averaged. The table is from the clean-clone CI run of
commit e62df8f, schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - Bias
     - 0.368
   * - PFD
     - 0.043
   * - Pump with op-amps and switched-capacitor filter
     - 1.082
   * - Oscillator
     - 2.450
   * - Prescaler
     - 0.074
   * - Counters
     - 0.086
   * - Buffer into the sampling switch
     - 0.589
   * - Total (limit 14)
     - 4.693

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

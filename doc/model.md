# Model bench

The model bench (benches/model.py) gives the loop model in impelo/model.py its parameters from short transistor runs at one corner, then runs the model for the loop rows the whole transistor loop is too slow to judge: cold lock with the band search, relock after standby, phase margin, bandwidth and jitter. Everything runs on the schematic.

## Block runs

| Run | Circuit | Gives |
|---|---|---|
| curves | bias, oscillator, prescaler, clock buffer | each band's curve from a control ramp up and back down, and the preset level vmid |
| pump | split loop, vctrl forced | Iup and Idn at the N = 16 lock level, at 0.45 V and at 1.30 V |
| latency | oscillator and dividers | the dividers' latency from div_rst |
| filter | split loop, pump idle, AC | R, C1 and C2 as the loop sees them, loads included, read from the lpf subcircuit's nets |
| running | split loop, div a copy of ref | the PFD's reset width, the pump's own charge each period, op-amp B's running vbn |
| leak | split loop in standby, held nodes forced | the current into vctrl, C1 and vref at the held level and 10 mV below, and vref's capacitance |
| wake | split loop from its standby state | each period's charge on the filter from wake through the clamp wait and 24 running periods, and op-amp B's settling |
| jitter | ring and pump (impelo/jitter.py) | the random jitter estimate |

The split loop is pll.spice with the oscillator cut to its input stage, so vctrl carries its real load. The held level is the lock level, over N = 12 to 18 in the band the search keeps, farthest from the preset level.

We take the droop over 100 us of standby from the leak run rather than from a 100 us transient. Each held node heads for the level where its current stops, with the conductance read from the two levels, so a plain leak gives a ramp and a switch left closed pulls the node to its source. vctrl and C1 move together through R. The wake run then starts from the standby operating point with the held nodes at their drooped levels, so op-amp B restarts as the standby leaves it (finding 13 of the review).

The loop model has no vref. vref follows vctrl through the switched-capacitor filter, which removes a share of their difference every reference period, and row scf_tracking holds that share at half the capacitor ratio Cs/(Cs+Ch) or more over 0.45 to 1.3 V at both temperature ends of every corner. vref's lag behind vctrl then stays under about 9.5 periods (0.19 us), well inside the loop's settling, which takes 1 to 2 us to relock and longer to settle, so the model leaves vref out. In the pump bench of the clean-clone CI run of eb5a533 (schematic, with vref's capacitors at 784 and 190 fF) the slowest share is 0.697 of the ratio at ss, 1.71 V and -40 C (13.9% a period at 0.85 V, a lag of 6.7 periods), and 0.906 to 1.012 at the other five corner and temperature ends. With the capacitors at 400 and 100 fF it read 0.913 there (commit 85e0832).

## Curves and pump

Each band's curve is read every 50 mV from 0.45 to 1.30 V and every 10 mV within 0.1 V of either end. The ramp runs at half its rate over those two stretches, so even the slowest band gives a cycle about every 30 mV of each half there. A band locked near its floor has little gain, and the coarse grid read its slope from points 50 mV apart where it doubles within 0.1 V. The loop gain at a lock level takes the slope of the curve there.

Icp comes from the pump run at three levels, the N = 16 lock level and both ends of the curves, and at each lock level we take the straight line between the two nearest. In a development run of the same deck at 20 levels from 0.48 to 1.28 V at tt, Icp fell from 49.62 to 48.26 uA and bent away from those lines by at most 0.04 uA. Every model figure at a lock level takes the Icp there, the loop transients by scaling the pump run's Iup and Idn at N = 16.

## Sequence

The model counts every reference edge the logic spends between rst_n, or the register write that clears standby, and the edge where locked rises. Higher codes run slower. The band search follows band_search.sv: three trials of 32 cycles set the code from the top bit, then the code found and its neighbour are counted over 64 cycles and the nearer count wins.

| Step | Edges | In impelo/model.py |
|---|---|---|
| rst_n rising to the reset's release, 1 to 2 periods by where in the cycle rst_n rises | 2 | RESET_SYNC |
| bias wait | 50 | BIAS_WAIT |
| preset | 25 | PRESET |
| each band trial, after its gap | 2 + 32 | GAP, TRIAL |
| each 64-cycle count, after its gap | 2 + 64 | GAP, FINAL |
| last count to the release edge | 3 | RELEASE |
| preset's end to the release with the band override | 1 | OVERRIDE_RELEASE |
| the write clearing standby to stby falling | 1 | SLEEP_EXIT |
| clamp wait, stby falling to the release | 10 | CLAMP_WAIT |
| clean comparisons that make lock | 20 | edges.LOCK_COUNT |
| the last of them to locked rising | 3 | LOCK_FLAG |
| the acquire timer, from the release | 256 | ACQUIRE_TIMER |
| the timer's end to the retry's release, and the retry's end to the return's | 25 + 1 | RETRY_START |

The model's retry follows the logic: retry_code steps the search's code one away from the sign of the divided count over the timer (acquire_count, limits COUNT_LOW and COUNT_HIGH) and keeps it at an end code or with no error, and after cal_fail the model goes back to the search's code. The bench itself runs no retry, and its cal_fail marks a start that would need one.

The loop model starts at the release edge. The PFD first compares on the next reference edge, and the first divided edge comes N oscillator cycles, the dividers' latency and a fraction of a cycle after it. Lock needs 20 consecutive edges within 100 ps, and locked rises three edges after the last of them, because lock_ok passes two synchroniser flops and locked is a flop of its own. Cold lock counts from rst_n rising just after a reference edge, the slower of the synchroniser's two cases, and runs the loop model from the preset level in the kept band. Relock counts from the edge that takes the write clearing standby. Its loop starts from the lock level plus the droop, with the wake run's charges added period by period.

The fraction of a cycle is the ring's phase at the release, which nothing sets. Both ends of the cycle count, since an edge can just meet or just miss the release. Relock takes 17 fractions from 0 to 1 and then halves the step on both sides of the worst four times, down to 1/256 of a cycle. At tt relock rose steadily with the fraction, by 0.2 us over the cycle, and a grid of 257 fractions found the same worst at every N. Cold lock moves by under 0.05 us over the cycle and takes 9 fractions.

tests/test_sequence.py runs tb/sequence_test.sv in Icarus, which drives pll_ctrl's register port through a cold start with the band override, 41 standbys and wakes, a cold start with the search at every N and at N = 12 with every band 45% fast, locks flagged 255, 256 and 257 edges after a release, and eight starts that never lock, whose retry steps each way and keeps the code with no error and at both end codes. A stand-in for the PFD raises lock_ok 1 ns after each comparison from the first after pfd_en, with one bad comparison placed later at each wake, so the test reads the length of the clean run the RTL needs and its flag's delay from where locked rises. The test reads every count from that run and fails when the model's differ, or when Icarus is missing. It also runs the loop model with every edge clean from the first comparison, and its lock time must land on the edge where the RTL raises locked after the override start and after a wake.

## Loop gain and margin

Phase margin and bandwidth come from the exact sampled loop gain (finding 10 of the review). Each reference period's charge acts as an impulse on the filter, the divided phase is read the dividers' latency late, and the sum over periods is closed. The margin is taken at every N in every band that reaches it, each at its lock level with the gain and Icp there. phase_margin_deg is the worst of them all and phase_margin_kept_deg the worst in the bands the search keeps. The bandwidth is the crossover at N = 16.

The margin is highest for a crossover between about 1.4 and 1.8 MHz. Below that the crossover comes down towards the filter's zero and the zero's lead shrinks, and above it the sampled loop loses phase as the crossover climbs towards the reference. The lowest figure of all is at ss_hot, in band 1 at N = 14, a band the search does not keep there. It locks at 0.482 V on its floor, where the gain is 126 MHz/V, so the crossover is 0.73 MHz against a zero at 0.30 MHz, and the margin is 61.8 degrees against 65.6 for the kept bands. At tt and ff_cold the worst point is a kept band at the highest crossover, 2.47 MHz in band 5 at N = 12 and 3.25 MHz in band 7 at N = 13, so there the two figures agree.

## Jitter

The jitter estimate (impelo/jitter.py) measures the free-running ring's noise, its rails' and the pump's at the N = 16 lock level, beside the held-filter runs. The loop then shapes them with the exact sampled loop gain, with the dividers' latency, and the pump's on-state noise flows for the PFD's reset width each period, as the running run measures it (reset_ps). The estimate used to shape with the continuous gain and its half-period hold and a nominal 300 ps reset, which read 0.58 ps more at tt (table below).

## Figures

| Figure | Meaning |
|---|---|
| jitter_ps | integrated rms jitter, 10 kHz to 25 MHz, at N = 16 |
| lock_us, lock_n, lock_phase | cold lock from rst_n to locked, worst N and ring phase |
| relock_us, relock_in_record | relock from the write that clears standby to locked, after 100 us of standby, worst N and ring phase. A relock still unlocked after the model's 400 periods prints the record's end, a lower bound, with relock_in_record = 0 |
| phase_margin_deg, phase_margin_kept_deg | worst N and band, over every band that reaches N and over the bands the search keeps, each with its N, band, lock level, gain and crossover |
| filter_zero_mhz | the zero of R and C1 |
| bandwidth_mhz | crossover of the sampled loop gain at N = 16 |
| icp_ua, mismatch_pct | pump current and (Iup - Idn) / Icp at the N = 16 level |
| icp_lowest_ua, icp_highest_ua | the lowest and highest Icp over the lock levels |
| reset_ps | both-high width of up and dn in lock |
| r_kohm, c1_pf, c2_pf | the fitted filter |
| latency_ns | divider latency |
| droop_mv, droop_c1_mv, droop_vref_mv | change of vctrl, C1 and vref over the standby |
| replica_settled, replica_settle_ns | 1 when op-amp B's vbn comes back within 2 mV of its running level after the wake, and the time it takes. A vbn still off at the end of the wake run prints 0 and no time |
| wake_charge_fc | charge the wake puts on the filter beyond the running pump's own |
| cal_fail | 1 where a cold start stays unlocked past the logic's acquire timer of 256 cycles, which the logic follows with a retry and then cal_fail |
| acquire_cycles | the slowest cold start's edges from the release to the lock flag, over every N and ring phase. A lock on the timer's 256th edge is in time |
| *_cpu_s | CPU seconds of each stage and of the whole bench |

The bench also writes model_parameters.json in its run folder with every parameter it measured.

## Results

From the model bench at commit b9fcdde (`signoff sim signoff/impelo.toml model --corner CORNER -j 1`, one corner at a time), on the schematic curves.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| jitter_ps | 9.21 | 9.08 | 8.59 | at most 12 |
| lock_us | 8.02 (N = 12) | 8.70 (N = 15) | 7.60 (N = 15) | at most 10 |
| relock_us | 1.48 (N = 15) | 1.82 (N = 17) | 1.26 (N = 17) | at most 2 |
| phase_margin_deg | 64.5 (N = 12, band 5) | 61.8 (N = 14, band 1) | 63.3 (N = 13, band 7) | at least 55, stretch |
| phase_margin_kept_deg | 64.5 (N = 12, band 5) | 65.6 (N = 13, band 2) | 63.3 (N = 13, band 7) | |
| bandwidth_mhz | 2.331 | 1.628 | 3.003 | 1.6 to 2.4 at tt |
| filter_zero_mhz | 0.397 | 0.296 | 0.537 | |
| icp_ua | 49.12 | 41.18 | 58.36 | |
| icp_lowest_ua, icp_highest_ua | 48.34, 49.47 | 40.55, 41.60 | 57.49, 58.83 | |
| r_kohm, c1_pf, c2_pf | 9.990, 40.12, 1.666 | 11.952, 45.03, 1.854 | 8.350, 35.48, 1.490 | |
| reset_ps | 217.6 | 313.4 | 161.7 | |
| latency_ns | 1.475 | 1.704 | 1.359 | |
| droop_mv | -0.00 | -0.89 | 0.01 | |
| droop_vref_mv | -0.24 | -0.87 | 0.84 | |
| replica_settle_ns | 90.9 | 105.5 | 117.1 | |
| cal_fail | 0 | 0 | 1 | |
| cpu_s | 325 | 340 | 410 | |

Every ring phase that set relock was a whole cycle, and cold lock's was a whole cycle at tt and ss_hot and 0.125 at ff_cold. At ff_cold the search ends at band 7 still fast at the preset level for N = 12 to 14. That band still reaches the target lower on its curve, and the model locks in it within the acquire timer, so the logic raises no cal_fail there. The table's cal_fail figures come from the run it names, when the model's cal_fail still marked a search that ended at an end code.

The model bench at commit 5038a42 (same command, one corner at a time) printed acquire_cycles of 87 at tt, 121 at ss_hot and 80 at ff_cold, with lock_us at 8.02, 8.70 and 7.60 us as above and cal_fail 0 at all three, in 340, 357 and 421 CPU seconds. The acquire timer's comment in rtl/pll_seq.sv and doc/logic.md size the timer from the 121 cycles.

The same bench at tt before these changes, at commit e62df8f, against commit b9fcdde:

| Figure | e62df8f | b9fcdde | What moved it |
|---|---|---|---|
| relock_us | 1.380 | 1.480 | the exit from standby and locked's flag (4 edges), and the ring phase at a whole cycle |
| lock_us | 7.900 | 8.020 | the reset synchroniser and locked's flag (5 edges), and the ring phase |
| phase_margin_deg | 64.4 (N = 12, band 4 at 0.585 V) | 64.5 (N = 12, band 5) | band 4's gain at its floor read from the fine grid, 212 against 203 MHz/V, and its Icp there |
| phase_margin_kept_deg | 64.5 (N = 12, band 5) | 64.5 (N = 12, band 5) | |
| jitter_ps | 9.79 | 9.21 | the sampled loop gain and the measured reset |
| bandwidth_mhz | 2.326 | 2.331 | the curve's slope at N = 16 |
| cpu_s | 399 | 325 | |

The kept-band margin at e62df8f is computed from that run's model_parameters.json, since the bench did not print it then. The two CPU figures come from runs back to back while another bench loaded the machine, and the totals compare only roughly. Commit e62df8f read 297 s on a quieter machine earlier, and its held-filter and jitter stage alone moved from 189 to 261 s between runs. The stages that changed are the pump run, from 6 to 11 s with its two more levels, and the bench's own Python, from 18 to 9 s with the faster loop model, while the curves run read 93 s in both despite its slower ends.

In the CI run of commit 9f6f338, before the ring's bank keepers, the all-band margin read 45.9 degrees in band 4 at N = 16 at ff_cold. That run read each curve every 50 mV alone.

With the preset switch closed through standby (tests/faults/preset_switch_closed_in_standby.patch), the model bench on the patched copy in the CI run of commit 8359990, which counted relock from stby falling and left out locked's flag, read relock 8.22 us at tt and at ss_hot and 1.74 us at ff_cold. At tt and ss_hot the loop had not relocked by the end of the record, so 8.22 us is a lower bound (relock_in_record = 0). Signoff counts the fault as caught. The fault now stands on the wake_vref row, because the standby bench's wake runs cost less than half the model bench's three runs. On the patched copy the standby bench at tt and -40 C read vref 177.28 mV off vctrl at the release and steer 517.65 mV off (signoff sim at feda0e0, schematic), against 3 mV.

# Model bench

The model bench (benches/model.py) gives the loop model in impelo/model.py its parameters from short transistor runs at one corner, then runs the model for the loop rows the whole transistor loop is too slow to judge: cold lock with the band search, relock after standby, phase margin, bandwidth and jitter. Everything runs on the schematic.

## Block runs

| Run | Circuit | Gives |
|---|---|---|
| curves | bias, oscillator, prescaler, clock buffer | each band's curve from a control ramp up and back down, and the preset level vmid |
| pump | split loop, vctrl forced | Iup and Idn at the N = 16 lock level |
| latency | oscillator and dividers | the dividers' latency from div_rst |
| filter | split loop, pump idle, AC | R, C1 and C2 as the loop sees them, loads included, read from the lpf subcircuit's nets |
| running | split loop, div a copy of ref | the PFD's reset width, the pump's own charge each period, op-amp B's running vbn |
| leak | split loop in standby, held nodes forced | the current into vctrl, C1 and vref at the held level and 10 mV below, and vref's capacitance |
| wake | split loop from its standby state | each period's charge on the filter from wake through the clamp wait and 24 running periods, and op-amp B's settling |
| jitter | ring and pump (impelo/jitter.py) | the random jitter estimate |

The split loop is pll.spice with the oscillator cut to its input stage, so vctrl carries its real load. The held level is the lock level, over N = 12 to 18 in the band the search keeps, farthest from the preset level.

We take the droop over 100 us of standby from the leak run rather than from a 100 us transient. Each held node heads for the level where its current stops, with the conductance read from the two levels, so a plain leak gives a ramp and a switch left closed pulls the node to its source. vctrl and C1 move together through R. The wake run then starts from the standby operating point with the held nodes at their drooped levels, so op-amp B restarts as the standby leaves it (finding 13 of the review).

## Model

The band search follows band_search.sv: three trials of 32 cycles set the code from the top bit, then the code found and its neighbour are counted over 64 cycles and the nearer count wins. Higher codes run slower. Cold lock time counts from rst_n through the bias wait, preset and search, and then the loop model runs from the preset level in the kept band until lock_ok holds for 20 periods. Relock starts 11 periods after the wake, from the lock level plus the droop, with the wake run's charges added period by period. Its first divided edge comes N oscillator cycles, the dividers' latency and a fraction of a cycle after release, and we take the worst of eight fractions.

Phase margin and bandwidth come from the exact sampled loop gain (finding 10 of the review). Each reference period's charge acts as an impulse on the filter, the divided phase is read the dividers' latency late, and the sum over periods is closed. The margin is the worst over every N and every band that reaches it, each at its lock level, and the bandwidth is the crossover at N = 16.

## Figures

| Figure | Meaning |
|---|---|
| jitter_ps | integrated rms jitter, 10 kHz to 25 MHz, at N = 16 |
| lock_us | cold lock from rst_n, worst N |
| relock_us, relock_in_record | relock from the wake after 100 us of standby, worst N and ring phase. A relock still unlocked after the model's 400 periods prints the record's end, a lower bound, with relock_in_record = 0 |
| phase_margin_deg | worst N and band |
| bandwidth_mhz | crossover of the sampled loop gain at N = 16 |
| icp_ua, mismatch_pct | pump current and (Iup - Idn) / Icp at the N = 16 level |
| reset_ps | both-high width of up and dn in lock |
| r_kohm, c1_pf, c2_pf | the fitted filter |
| latency_ns | divider latency |
| droop_mv, droop_c1_mv, droop_vref_mv | change of vctrl, C1 and vref over the standby |
| replica_settled, replica_settle_ns | 1 when op-amp B's vbn comes back within 2 mV of its running level after the wake, and the time it takes. A vbn still off at the end of the wake run prints 0 and no time |
| wake_charge_fc | charge the wake puts on the filter beyond the running pump's own |
| cal_fail | 1 where a cold start stays unlocked past the logic's acquire timer of 256 cycles, which the logic follows with a retry and then cal_fail |
| *_cpu_s | CPU seconds of each stage and of the whole bench |

The bench also writes model_parameters.json in its run folder with every parameter it measured.

## Results

From the model bench in the clean-clone CI run of commit 8359990 (`signoff run signoff/impelo.toml`), on the schematic.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| jitter_ps | 9.77 | 9.49 | 9.24 | at most 12 |
| lock_us | 7.90 (N = 12) | 8.58 (N = 15) | 7.48 (N = 15) | at most 10 |
| relock_us | 1.38 (N = 15) | 1.70 (N = 17) | 1.16 (N = 17) | at most 2 |
| phase_margin_deg | 64.5 (N = 12, band 4) | 60.3 (N = 14, band 1) | 63.4 (N = 13, band 7) | at least 55, stretch |
| bandwidth_mhz | 2.329 | 1.631 | 3.005 | 1.6 to 2.4 at tt |
| icp_ua | 49.14 | 41.23 | 58.37 | |
| r_kohm, c1_pf, c2_pf | 9.990, 40.12, 1.666 | 11.952, 45.03, 1.854 | 8.350, 35.48, 1.490 | |
| reset_ps | 217.6 | 313.4 | 161.7 | |
| latency_ns | 1.475 | 1.704 | 1.359 | |
| droop_mv | -0.00 | -1.18 | 0.01 | |
| droop_vref_mv | -0.12 | -0.52 | 0.42 | |
| replica_settle_ns | 280.6 | 240.9 | 174.9 | |
| wake_charge_fc | -38.43 | 40.62 | 15.67 | |
| cal_fail | 0 | 0 | 1 | |

At ff_cold the search ends at band 7 still fast at the preset level for N = 12 to 14. That band still reaches the target lower on its curve, and the model locks in it within the acquire timer, so the logic raises no cal_fail there. The table's cal_fail figures come from the run it names, when cal_fail still marked a search that ended at an end code.

The phase margin is taken over every band that reaches each N, each at its lock level, so it includes bands the search would not keep. In the CI run of commit 9f6f338, before the ring's bank keepers, the worst was 45.9 degrees in band 4 at N = 16 at ff_cold. We have not traced how the keepers moved it.

With the preset switch closed through standby (tests/faults/preset_switch_closed_in_standby.patch), the model bench on the patched copy in the CI run of commit 8359990 read relock 8.22 us at tt and at ss_hot and 1.74 us at ff_cold. At tt and ss_hot the loop had not relocked by the end of the record, so 8.22 us is a lower bound (relock_in_record = 0). Signoff counts the fault as caught.

# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by the 50 MHz reference. After reset it waits for the bias, presets the loop filter to mid-rail, searches for the band whose count is nearest the target, and then releases the PFD and the divider on one reference edge. A lock detector watches the PFD's lock_ok window and the divided count. An acquire timer bounds every release, so the loop never sits unlocked without either searching again, stepping to the next band or raising cal_fail. Standby keeps the band, and a wake relocks without a search unless no band was kept, a DIVIDE or BAND write came in standby, or lock was lost as standby came on.

| Module | Function |
|---|---|
| pll_regs | the register port, three control registers and the status register |
| pll_seq | bias wait, preset, search, acquire with its timer, the retry's code from the divided count, standby and wake, the band-valid flag and cal_fail |
| band_search | three binary trials of 32 cycles, then the code found and one neighbour over 64 cycles |
| lock_detect | locked after 20 clean periods, and once locked, lost after 32 bad ones or a 64-cycle count off by two or more. It also tells the sequencer on which edge it sets locked |
| pll_ctrl | top, with the reset synchroniser, the divided-clock counter and its way back into the reference domain |

## Ports of pll_ctrl

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | reset, active low. It acts at once and is released on the second rising edge of clk after it rises, so a write in those two cycles is dropped |
| addr | in | 2 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write strobe, taken on the rising edge of clk |
| rdata | out | 8 | read data of the register at addr, combinational |
| div | in | 1 | divided clock, counted on its rising edge |
| lock_ok | in | 1 | the PFD's window flag, high for a period whose up/dn difference stayed under about 100 ps |
| band | out | 3 | band code, a higher code is a lower frequency |
| s | out | 3 | S = N - 12 for the divider |
| icp | out | 2 | pump code, Icp is 25 uA times (1 + code) |
| stby | out | 1 | standby of the ring, the pump's sources, op-amp A and the phase clocks. Op-amp B and the replica run on through it |
| pfd_en | out | 1 | low holds the PFD in reset with every pump switch open |
| preset | out | 1 | ties vctrl, C1 and vref to the mid-rail level |
| div_rst | out | 1 | holds the divider in reset |
| locked | out | 1 | lock flag |
| cal_fail | out | 1 | a search and its retry both ran out the acquire timer, and no lock or retune has followed. Acquisition goes on in the search's code |

Every output except rdata, s and div_rst comes straight from a flop, so no decode glitch reaches the analog blocks. div_rst is the AND of the sequencer's flop and the search's, and the two never change in opposite directions on one edge.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | DIVIDE | 4:0 | 16 | divide ratio N, 12 to 18. A write of any other value, bits 7:5 included, is dropped. A write sends the loop back to preset, or in standby clears the band-valid flag so the wake searches |
| 1 | BAND | 7, 2:0 | 0 | bit 7 turns the band override on and bits 2:0 hold its code. A write restarts from preset, and with the override on the search is skipped |
| 2 | CONTROL | 5:4, 0 | 0x10 | bits 5:4 are the pump code (1 after reset) and bit 0 is standby. A write sets both, so a standby write carries the pump code |
| 3 | STATUS | 5:3, 2, 1, 0 | 0x00 | read only. Bits 5:3 give the band in use, bit 2 is high during the search, bit 1 is cal_fail and bit 0 is locked |

## Sequence

Every step counts reference cycles. The RTL names each wait as a parameter, and the release and the lock detector's delay follow from its flops.

| Step | Cycles | What happens |
|---|---|---|
| reset release | 2 | rst_n acts at once and is released on the second rising edge of clk after it rises |
| bias wait | 50 | after the reset release, preset and pfd_en low, div_rst high |
| preset | 25 | preset high |
| band trials | 3 of 32, each after a 2-cycle gap | binary search over codes 0 to 7 from code 4, with preset still high. More than 32 divided cycles means too fast, so the next trial takes a higher code |
| final choice | 64 for the code found, then 64 for one neighbour, each after a 2-cycle gap | the neighbour is on the side the first 64-cycle count points to, and the count nearer 64 wins, a tie keeping the lower code |
| release | 3 | after the edge that ends the last count, the next edge judges it and raises done, the one after enters the release state and drops preset, and the third raises pfd_en and drops div_rst together |
| acquire | at most 256 | the acquire timer, counted from the edge pfd_en rises. A lock flagged on the 256th edge is in time |
| retry, or the return after cal_fail | 25 + 1 | preset rises on the edge the timer ends, then 25 cycles of preset with the divider held, and pfd_en rises one edge after preset falls, in the retry's code or the search's |
| locked | 20 + 3 | 20 consecutive lock_ok periods, counted from the first comparison. The PFD first compares on the edge after pfd_en rises, and lock_ok takes two flops, so locked rises 23 edges after pfd_en at the earliest |
| loss | 32 | consecutive periods with lock_ok low, or a 64-cycle count off by two or more, sends the loop back to preset on the next edge |
| standby | 1 | stby rises and pfd_en falls on the edge after the register takes the write |
| wake | 1 + 10 | stby falls on the edge after the register takes the write, then the clamp wait. With a valid band, pfd_en and div_rst are released on the next edge with no search, and otherwise preset rises there |

With the neighbour, the search takes 3 × 34 + 2 × 66 = 234 cycles (4.68 us), and pfd_en rises on the 314th edge after rst_n rises. A first 64-cycle count of exactly 64 keeps the code found and skips the neighbour, which saves 66 cycles. When the code found is 7 and still fast, or 0 and still slow, there is no neighbour and acquire goes on with that code. The search only sees the band at mid-rail, and the end band may still reach the target nearer a rail, as band 7 of the logic bench's ff_cold set does for N = 12 and 13. So the end of the search raises no flag, and the acquire timer judges the band. With the override on, preset's last edge enters the release state at once, so pfd_en rises on the 78th edge after rst_n rises.

A wake takes 11 edges from the write that clears standby to pfd_en, and the relock in the logic bench locks 23 edges after that, 34 after the edge that takes the write.

## Lock detector

lock_ok passes through two flops, and lock_detect holds every counter clear while pfd_en is low and for three cycles after it rises. The PFD released on an edge first compares on the next one, so the first level counted is that of the first comparison. A lock_ok level that the PFD gives while it is held in reset, or in the period that pfd_en rises, is never counted.

Once locked, the detector counts bad periods and reads the divided count over windows of 64 cycles, the first opening on the edge locked rises. The 32nd bad period in a row, or a window's count of 62 or less or 66 or more, pulses lost and clears locked on one edge. lock_ok sees a lasting frequency error of 1% that a 64-cycle count cannot, and the count sees a loss that a stuck lock_ok hides. When pfd_en falls for standby or preset, locked clears with no lost pulse.

## Divided count

The divided clock drives a 10-bit binary counter and its Gray copy in their own domain, reset by the synchronised reset while div_rst holds the divider. We never stop or clear it. The reference domain samples the Gray value through two flops and converts it back, and each window's count is the difference of two readings. The loss check and the acquire timer's count read the second flop. Ten bits hold the timer's count of up to about 850 at the ring's fastest over N = 12. The band search has to set the next code inside its two-cycle gap, so it reads the first flop on the edge after div_rst rises. The divider is held from that edge on, so the value is still, and the flop has had a whole period to settle.

We chose this over a request and acknowledge pair because the divider is held in reset in every gap of the search, so a handshake that needs divided edges to finish would stall there.

## Acquire timer, retry and cal_fail

The acquire timer runs for 256 cycles (5.12 us) from the edge pfd_en rises. The edge 256 cycles later ends the acquire if locked was still low before it and lock_detect does not set locked on that edge. So a lock flagged 256 edges after the release is in time, as the model counts it. The model bench's slowest acquisition from the release to the lock flag is 87 cycles at tt, 121 at ss_hot and 80 at ff_cold (acquire_cycles, model bench at commit 5038a42, model on schematic curves). 256 is 2.1 times the worst of these and above the 186 cycles that the 10 us cold-lock limit leaves after the longest search, so the timer never cuts off a start that could still meet the specification.

At the timer's end the sequencer also reads the divided count over the acquire, from the release edge to the count that the second flop holds two edges before the timer's end. A loop on frequency counts 253, or 254 when its divided edge leads the reference, so we read 255 or more as running fast and 252 or less as running slow. One count is 0.4% of the window. In the Icarus run of tests/test_sequence.py steady errors of 0.5% and 1% either way step the code and 0.3% fast does not, and the model's count, which that test holds to the run, steps it from about 0.4% either way.

What the timer's end does depends on how the loop got to RUN.

| Release | Timer ends with locked low |
|---|---|
| a wake in the stored band | the band-valid flag clears and the loop goes to preset and a fresh search |
| a search | the retry. Preset, then release in one code higher if the count ran fast, one lower if it ran slow, and the same code if it showed no error or the step would pass code 7 or code 0 |
| an override | the retry, in the override's code |
| the retry | cal_fail rises, and after a preset acquisition goes back to the search's code with no timer |

The retry steps the way that corrects a steady error and never leaves out the code that failed. At ff, 1.89 V and 125 °C with N = 12 to 14 band 7 is the only band that reaches the target, and band 0 at ss, 1.71 V and -40 °C with N = 17 and 18 (finding 53 of the design review), so a single timer miss there must keep that code. The logic bench has no parameter set at those corners and stands in for them with the 125 °C set scaled so that one end band alone reaches. After cal_fail we go back to the search's code because the search judged every band, while the retry's code was a guess from one count.

| Register in pll_seq | Set | Cleared |
|---|---|---|
| retried | entering preset at the first timer's end | entering preset any other way, or a retune |
| returned | entering preset at the retry's timer end | entering preset any other way, a retune, or a wake into RUN |
| first_band | the code at each release that is neither a retry nor a return | |
| retry_band | the stepped code, at the first timer's end | |
| window_start | the divided count at every release | |
| cal_fail | the retry's timer end | a lock, or a DIVIDE or BAND write |

| State | Leaves for | When |
|---|---|---|
| BIAS | PRESET | after 50 cycles |
| PRESET | SEARCH | after 25 cycles, on a first try |
| PRESET | RELEASE | after 25 cycles, with the override, on a retry or on a return, loading the code |
| SEARCH | RELEASE | the search is done |
| RELEASE | RUN | the next edge, with pfd_en rising and div_rst falling |
| RUN | PRESET | a loss, a retune, or the timer's end with locked low |
| SLEEP | WAKE or BIAS | standby clears, to BIAS when the bias wait was cut short |
| WAKE | RUN or PRESET | after 10 cycles, to RUN with a valid band |

Every state leaves for SLEEP on standby, and a retune in SEARCH or RELEASE goes back to PRESET. A start that locks within the timer never raises cal_fail. Standby keeps cal_fail, and a wake after it into a stored band gets the timer again and searches afresh if it misses. Every other way into preset (a loss, a retune, a wake with no valid band, or the timer's end after a wake) starts the next search as a first try. A loss or a retune on the timer's last edge wins over the timer.

The retry cannot relock where the corrective step does not reach. In the plant at tt and 125 °C with N = 16, band 4's curve made flat 0.5% above 800 MHz runs fast, the retry steps to band 5, whose top is 782.5 MHz, and cal_fail rises with no relock, while band 3 would lock. That error moves one band's curve alone, where a real drift moves its neighbours with it. The logic bench runs the same error at N = 15, where band 5 reaches, and 0.5% below the target at N = 16 (doc/failures/logic-retry-repeats-search.md).

## Band-valid flag and standby

The band-valid flag is set at the end of a search (or when an override is taken). A DIVIDE or BAND write, a loss of lock and the start of preset clear it, in every state. A loss on the edge that the standby register rises therefore still clears it, and the wake goes to preset after the clamp wait. A standby that interrupts preset or the search finds the flag clear and searches again on wake. A standby before lock is lost keeps the band, and the wake's acquire timer then catches a band that no longer reaches the target.

A standby inside the bias wait goes back to the whole bias wait on wake, not to the clamp wait, so preset rises 50 edges after stby falls. The sequencer keeps a flag that the bias wait is done, so preset never starts less than 50 cycles after the reset release or after such a wake. The pump reference settles by the earliest release (row bias_start), so the release itself needs no wait of its own.

## Testbench

benches/logic.py (bench `logic`, `make logic`) synthesises each module and the top in Yosys with read_slang and fails on any latch or combinational loop (read_slang turns an incomplete always_comb into a loop, so Yosys check -assert runs beside the latch search). It then runs the reset test in Icarus (tb/reset_test.sv), which leaves every register unknown, applies reset and counts the output bits that are X or Z during reset and in the 120 cycles after, at all four read addresses. Last, it runs the 49 cocotb cases of tb/test_loop.py, which close the RTL around impelo/plant.py.

The plant steps one reference period at a time with the controls the RTL set on that period's opening edge. It integrates the pump charge through the model's exact R, C1, C2 response, advances the ring through the chosen band's curve and schedules the divided edges, and it drives lock_ok high for a period whose one-sided pump time stayed under 100 ps. Like the PFD, it keeps lock_ok low through the release period until its first comparison. Its parameter sets in tests/cases/ are the ring bench's band ends at tt and -40 and 125 °C from the clean-clone CI run of commit 6830372 (schematic), with the design's Icp, R and C1 and the fitted C2, and the model bench's band curves, Icp, filter and preset level at ff_cold from the clean-clone CI run of commit c7bf2e1 (schematic), in which band 7 runs at 710.7 MHz at mid-rail and so is still fast for N = 12 and 13. A band runs straight between the levels its set gives. Every figure of the bench comes from that plant, not from a transistor run.

| Case | Parameter set | What it checks |
|---|---|---|
| cold_lock_tt_cold_n12 to n18, cold_lock_tt_hot_n12 to n18, cold_lock_ff_cold_n12 to n18 | each | lock within 500 cycles (10 us) of the DIVIDE write that follows reset, the sequence timing above, locked at N × 50 MHz within 0.2% with vctrl within 0.5 to 1.25 V, cal_fail never high. At ff_cold, N = 12 and 13 end the search at band 7 still fast and lock there |
| target_below_fast_band | 125 °C | every band scaled by 1.26 at N = 12, which puts band 6's slow end at 625.8 MHz, above the target, and band 7 at 573.8 MHz at mid-rail. The trials must end on band 6, the slowest band still fast at mid-rail, which cannot lock, and the final choice must count band 7 and lock there. In this set a band's slow end lies above the next band's mid-rail frequency only for bands 6 and 7 |
| relock_after_standby | 125 °C | 100 us of standby with locked low, then relock within 2 us with no preset, the same band, and pfd_en and div_rst released together after the clamp wait |
| divide_written_in_standby | 125 °C | N from 15 to 17 in standby, then a full search and lock at 850 MHz |
| standby_during_search | 125 °C | standby in the first trial, then a full search on wake and lock |
| small_frequency_error | 125 °C | the locked band goes flat 1% above the target, and lock must be lost with the loop near 1% fast and preset must follow |
| count_loss_with_lock_ok_stuck | 125 °C | after lock, lock_ok stuck high and the band moved so its slow end is 4% above the target, so only the 64-cycle count can see the loss |
| steady_phase_error | 125 °C | a leak answered by 150 ps of up current each period from the release on, on frequency within 0.2%, which must never show lock, through the retry until cal_fail rises |
| unreachable_too_slow, unreachable_too_fast | 125 °C | every band scaled by 0.6 at N = 18, or by 1.8 at N = 12. The first acquire lasts exactly the timer, the retry keeps the end band after one preset, and cal_fail rises as the retry's timer ends and holds, with acquire going on in the same band after one more preset, and STATUS reads it. locked stays low |
| end_band_fast_at_preset | 125 °C | every band scaled by 1.45 at N = 12, so band 7 runs near 660 MHz at mid-rail but reaches down to 495 MHz. The loop locks in band 7 within the timer and cal_fail never rises |
| band_override | 125 °C | band 3 by override at N = 17 locks with no search count |
| lock_ok_high_in_reset | 125 °C | lock_ok forced high from the DIVIDE write after reset on, and locked must not rise sooner than 20 cycles after pfd_en |
| wake_after_warming | -40 °C, then 80% of the way to 125 °C | calibrated cold at N = 16 in band 2, the bands move in standby so band 2 starts at 815 MHz. The wake acquires in band 2 for exactly the timer, then searches and locks in another band with cal_fail low |
| standby_on_loss_edge | the same | the bands warm while locked, and the standby register rises on the edge lost does. The wake goes to preset after the clamp wait with no acquire, and the search locks |
| standby_at_ten_bad_periods | the same | standby written once ten bad periods are counted, before the loss. The wake acquires in band 2 for exactly the timer, then searches and locks in another band |
| lasting_error_fast, lasting_error_slow | 125 °C | the locked band 4 goes flat 0.5% above 750 MHz (N = 15) or 0.5% below 800 MHz (N = 16). Lock is lost, the search keeps band 4, and the retry must release in band 5 or band 3 one preset after the timer and relock within 20 us of the loss, with cal_fail never high |
| only_band7_timer_miss_by_curve, only_band7_timer_miss_by_lock_ok, only_band0_timer_miss_by_curve, only_band0_timer_miss_by_lock_ok | 125 °C | every band scaled by 1.45 at N = 12, so band 7 alone reaches the target, or by 0.65 at N = 18, so band 0 alone does. The first acquire is made to miss its timer, either by the end band's curve held flat 1% beyond the target past the end from the release to the timer's end, so the count points past the end code, or by lock_ok held low, so it shows no error. The retry must keep the end code and lock, with cal_fail never high |
| lock_on_timer_last_edge, lock_one_edge_before_timer_end, lock_one_edge_after_timer_end | 125 °C | lock_ok high from the comparison that makes locked rise 256, 255 or 257 edges after the first release. The first two must keep the lock with no preset and cal_fail never high, and the third must bring the retry one preset after the timer |
| retry_lock_on_timer_last_edge, retry_lock_one_edge_before_timer_end | 125 °C | lock_ok low through the first acquire, then high from the comparison that makes locked rise 256 or 255 edges after the retry's release. The retry keeps the code of a loop on frequency and its lock, with cal_fail never high |
| standby_in_bias_wait | 125 °C | standby written 5 cycles after reset and cleared 2 cycles later. Preset rises a whole bias wait after stby falls, and the loop locks |
| lock_ok_twenty_after_release | 125 °C | lock_ok forced high in the release period and the 19 periods after it, 19 comparisons in all, and low otherwise, so locked must not rise. At the retry it covers the first 20 comparisons, and locked must rise exactly 23 edges after pfd_en |

A case that fails, or a module whose synthesis fails, counts as a miss in `failures`. A case that does not run, crashes or is missing from the bench's list stops the bench with an error.

## Results

`make logic` at commit 9fe62e7 (logic bench at tt, Icarus around the plant on the sets above, no transistor run) passed all 49 cases with failures = 0 and reset_unknowns = 0, in 17 CPU seconds. Each cold lock counts from the first edge after rst_n rises.

| N | tt, -40 °C | tt, 125 °C | ff_cold |
|---|---|---|---|
| 12 | 7.94 us, band 5, 0.949 V | 7.66 us, band 6, 0.911 V | 6.50 us, band 7, 0.724 V |
| 13 | 6.72 us, band 4, 0.878 V | 7.92 us, band 5, 0.770 V | 6.38 us, band 7, 0.818 V |
| 14 | 8.06 us, band 3, 0.772 V | 7.88 us, band 5, 0.970 V | 7.28 us, band 7, 0.904 V |
| 15 | 6.92 us, band 3, 0.882 V | 7.78 us, band 4, 0.816 V | 7.60 us, band 7, 0.991 V |
| 16 | 8.02 us, band 2, 0.781 V | 7.92 us, band 4, 0.998 V | 7.30 us, band 6, 0.903 V |
| 17 | 6.72 us, band 2, 0.880 V | 7.90 us, band 3, 0.767 V | 7.56 us, band 6, 0.981 V |
| 18 | 8.04 us, band 2, 0.979 V | 7.74 us, band 3, 0.929 V | 7.36 us, band 5, 0.897 V |

The other cases print these figures in the same run. Times after a write count from the edge after the one that takes it.

| Case | Figure |
|---|---|
| relock_after_standby | stby falls 1 edge, pfd_en rises 11 and locked 34 after the edge that takes the wake write (0.66 us by the rule above) |
| small_frequency_error | lost 0.70 us after the band moved, running 1.00% fast |
| count_loss_with_lock_ok_stuck | lost 1.26 us after the band moved |
| steady_phase_error | one-sided pump time 149.2 to 163.2 ps at 799.499 MHz, lock_ok high in no period |
| wake_after_warming | band 2 to band 3, locked 12.38 us after the wake write |
| standby_on_loss_edge | band 2 to band 3, locked 7.26 us after the wake write |
| standby_at_ten_bad_periods | band 2 to band 3, locked 12.38 us after the wake write |
| lasting_error_fast | band 4 at N = 15, released in band 4 and then band 5, relocked 12.68 us after the loss |
| lasting_error_slow | band 4 at N = 16, released in band 4 and then band 3, relocked 12.78 us after the loss |
| only_band7_timer_miss_by_curve, only_band7_timer_miss_by_lock_ok | locked in band 7 1.92 us after the retry's release |
| only_band0_timer_miss_by_curve, only_band0_timer_miss_by_lock_ok | locked in band 0 1.64 us after the retry's release |
| standby_in_bias_wait | preset 1.14 us after reset, on the 58th edge after rst_n rises |

# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by the 50 MHz reference. After reset it waits for the bias, presets the loop filter to mid-rail, searches for the band whose count is nearest the target, and then releases the PFD and the divider on one reference edge. A lock detector watches the PFD's lock_ok window and the divided count. An acquire timer bounds every release, so the loop never sits unlocked without either searching again or raising cal_fail. Standby keeps the band, and a wake relocks without a search unless no band was kept, a DIVIDE or BAND write came in standby, or lock was lost as standby came on.

| Module | Function |
|---|---|
| pll_regs | the register port, three control registers and the status register |
| pll_seq | bias wait, preset, search, acquire with its timer and retry, standby and wake, the band-valid flag and cal_fail |
| band_search | three binary trials of 32 cycles, then the code found and one neighbour over 64 cycles |
| lock_detect | locked after 20 clean periods, and once locked, lost after 32 bad ones or a 64-cycle count off by two or more |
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
| cal_fail | out | 1 | a search and its retry both ran out the acquire timer, and no lock or retune has followed |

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
| acquire | at most 256 | the acquire timer, counted from the edge pfd_en rises |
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

The divided clock drives a 9-bit binary counter and its Gray copy in their own domain, reset by the synchronised reset while div_rst holds the divider. We never stop or clear it. The reference domain samples the Gray value through two flops and converts it back, and each window's count is the difference of two readings. The loss check reads the second flop. The band search has to set the next code inside its two-cycle gap, so it reads the first flop on the edge after div_rst rises. The divider is held from that edge on, so the value is still, and the flop has had a whole period to settle.

We chose this over a request and acknowledge pair because the divider is held in reset in every gap of the search, so a handshake that needs divided edges to finish would stall there.

## Acquire timer and cal_fail

The acquire timer runs for 256 cycles (5.12 us) from the edge pfd_en rises, and the edge 256 cycles later ends the acquire if locked was still low before it. We sized it from the model bench's slowest acquisition in the clean-clone CI run of commit c7bf2e1, 116 cycles from the release to the lock flag (ss_hot, N = 15, model on schematic curves). 256 is 2.2 times that and above the 186 cycles that the 10 us cold-lock limit leaves after the longest search, so the timer never cuts off a start that could still meet the specification. The model bench prints no acquisition of its own. Its slowest cold lock at commit b9fcdde is 8.70 us at ss_hot and N = 15 (doc/model.md, model on schematic curves), 435 cycles from rst_n, so that acquisition took between 121 and 187 cycles whatever its search's length, inside the timer.

What the timer's end does depends on how the loop got to RUN.

| Release | Timer ends with locked low |
|---|---|
| a wake in the stored band | the band-valid flag clears and the loop goes to preset and a fresh search |
| a search or an override | the loop goes to preset and tries once more, with the whole search unless the override is on |
| the retry | cal_fail rises and acquire goes on in the band the retry found, with the timer stopped |

The retry runs at any code and has no memory of the code that failed, so cal_fail means that neither try locked, wherever the search ended. A start that locks within the timer never raises it. A lock or a DIVIDE or BAND write clears cal_fail, and standby keeps it. Every other way into preset (a loss, a retune, a wake with no valid band, or the timer's end after a wake) starts the next search as a first try. A loss or a retune on the timer's last edge wins over the timer.

The timer reads locked as it stood before its last edge, so a lock that the detector flags on that edge comes too late. On a first try locked then shows for one cycle beside preset, and on the retry cal_fail and locked rise together and cal_fail clears on the next edge.

## Band-valid flag and standby

The band-valid flag is set at the end of a search (or when an override is taken). A DIVIDE or BAND write, a loss of lock and the start of preset clear it, in every state. A loss on the edge that the standby register rises therefore still clears it, and the wake goes to preset after the clamp wait. A standby that interrupts preset or the search finds the flag clear and searches again on wake. A standby before lock is lost keeps the band, and the wake's acquire timer then catches a band that no longer reaches the target.

A standby inside the bias wait goes back to the whole bias wait on wake, not to the clamp wait, so preset rises 50 edges after stby falls. The sequencer keeps a flag that the bias wait is done, so preset never starts less than 50 cycles after the reset release or after such a wake. The pump reference settles by the earliest release (row bias_start), so the release itself needs no wait of its own.

## Testbench

benches/logic.py (bench `logic`, `make logic`) synthesises each module and the top in Yosys with read_slang and fails on any latch or combinational loop (read_slang turns an incomplete always_comb into a loop, so Yosys check -assert runs beside the latch search). It then runs the reset test in Icarus (tb/reset_test.sv), which leaves every register unknown, applies reset and counts the output bits that are X or Z during reset and in the 120 cycles after, at all four read addresses. Last, it runs the 39 cocotb cases of tb/test_loop.py, which close the RTL around impelo/plant.py.

The plant steps one reference period at a time with the controls the RTL set on that period's opening edge. It integrates the pump charge through the model's exact R, C1, C2 response, advances the ring through the chosen band's curve and schedules the divided edges, and it drives lock_ok high for a period whose one-sided pump time stayed under 100 ps. Like the PFD, it keeps lock_ok low through the release period until its first comparison. Its parameter sets in tests/cases/ are the ring bench's band ends at tt and -40 and 125 °C from the clean-clone CI run of commit 6830372 (schematic), with the design's Icp, R and C1 and the fitted C2, and the model bench's band curves, Icp, filter and preset level at ff_cold from the clean-clone CI run of commit c7bf2e1 (schematic), in which band 7 runs at 710.7 MHz at mid-rail and so is still fast for N = 12 and 13. A band runs straight between the levels its set gives. Every figure of the bench comes from that plant, not from a transistor run.

| Case | Parameter set | What it checks |
|---|---|---|
| cold_lock_tt_cold_n12 to n18, cold_lock_tt_hot_n12 to n18, cold_lock_ff_cold_n12 to n18 | each | lock within 500 cycles (10 us) of the DIVIDE write that follows reset, the sequence timing above, locked at N × 50 MHz within 0.2% with vctrl within 0.5 to 1.25 V, cal_fail never high. At ff_cold, N = 12 and 13 end the search at band 7 still fast and lock there |
| target_below_fast_band | 125 °C | every band scaled by 0.93 at N = 18, which puts band 1's slow end at 934.3 MHz, above the target, and the loop must lock in band 2. The trials end on band 2 itself (934.6 MHz at mid-rail), and the final choice keeps it over band 3 |
| relock_after_standby | 125 °C | 100 us of standby with locked low, then relock within 2 us with no preset, the same band, and pfd_en and div_rst released together after the clamp wait |
| divide_written_in_standby | 125 °C | N from 15 to 17 in standby, then a full search and lock at 850 MHz |
| standby_during_search | 125 °C | standby in the first trial, then a full search on wake and lock |
| small_frequency_error | 125 °C | the locked band goes flat 1% above the target, and lock must be lost with the loop near 1% fast and preset must follow |
| count_loss_with_lock_ok_stuck | 125 °C | after lock, lock_ok stuck high and the band moved so its slow end is 4% above the target, so only the 64-cycle count can see the loss |
| steady_phase_error | 125 °C | a leak answered by 150 ps of up current each period from the release on, on frequency within 0.2%, which must never show lock, through the retry until cal_fail rises |
| unreachable_too_slow, unreachable_too_fast | 125 °C | every band scaled by 0.6 at N = 18, or by 1.8 at N = 12. The first acquire lasts exactly the timer, the retry searches to the same end band, and cal_fail rises as the retry's timer ends and holds while acquire goes on, and STATUS reads it. locked stays low |
| end_band_fast_at_preset | 125 °C | every band scaled by 1.45 at N = 12, so band 7 runs near 660 MHz at mid-rail but reaches down to 495 MHz. The loop locks in band 7 within the timer and cal_fail never rises |
| band_override | 125 °C | band 3 by override at N = 17 locks with no search count |
| lock_ok_high_in_reset | 125 °C | lock_ok forced high from the DIVIDE write after reset on, and locked must not rise sooner than 20 cycles after pfd_en |
| wake_after_warming | -40 °C, then 80% of the way to 125 °C | calibrated cold at N = 16 in band 2, the bands move in standby so band 2 starts at 815 MHz. The wake acquires in band 2 for exactly the timer, then searches and locks in another band with cal_fail low |
| standby_on_loss_edge | the same | the bands warm while locked, and the standby register rises on the edge lost does. The wake goes to preset after the clamp wait with no acquire, and the search locks |
| standby_at_ten_bad_periods | the same | standby written once ten bad periods are counted, before the loss. The wake acquires in band 2 for exactly the timer, then searches and locks in another band |
| lasting_frequency_error | 125 °C | the locked band goes flat 0.5% above the target. Lock is lost, the search and its retry each release once, and cal_fail rises as the retry's timer ends and holds with acquire going on, with no lock after the loss |
| standby_in_bias_wait | 125 °C | standby written 5 cycles after reset and cleared 2 cycles later. Preset rises a whole bias wait after stby falls, and the loop locks |
| lock_ok_twenty_after_release | 125 °C | lock_ok forced high in the release period and the 19 periods after it, 19 comparisons in all, and low otherwise, so locked must not rise. At the retry it covers the first 20 comparisons, and locked must rise exactly 23 edges after pfd_en |

A case that fails, or a module whose synthesis fails, counts as a miss in `failures`. A case that does not run, crashes or is missing from the bench's list stops the bench with an error.

## Results

`make logic` at commit 25c91be (logic bench at tt, Icarus around the plant on the sets above, no transistor run) passed all 39 cases with failures = 0 and reset_unknowns = 0, in 24 CPU seconds. Each cold lock counts from the first edge after rst_n rises.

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
| lasting_frequency_error | locked in band 4 before the change, the search and its retry both in band 4, cal_fail 20.74 us after the loss |
| standby_in_bias_wait | preset 1.14 us after reset, on the 58th edge after rst_n rises |

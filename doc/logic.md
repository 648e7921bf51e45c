# Control logic

The control logic is synthesisable SystemVerilog in rtl/, clocked by the 50 MHz reference. After reset it waits for the bias, presets the loop filter to mid-rail, searches for the band whose count is nearest the target, and then releases the PFD and the divider on one reference edge. A lock detector watches the PFD's lock_ok window and the divided count. Standby keeps the band, and a wake relocks without a search unless the band was never found or the divide ratio changed meanwhile.

| Module | Function |
|---|---|
| pll_regs | the register port and the four registers |
| pll_seq | bias wait, preset, search, acquire, standby and wake, and the band-valid flag |
| band_search | three binary trials of 32 cycles, then the code found and one neighbour over 64 cycles |
| lock_detect | locked after 20 clean periods, lost after 32 bad ones or a 64-cycle count off by two or more |
| pll_ctrl | top, with the divided-clock counter and its way back into the reference domain |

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
| stby | out | 1 | standby of the ring, pump, op-amps and phase clocks |
| pfd_en | out | 1 | low holds the PFD in reset with every pump switch open |
| preset | out | 1 | ties vctrl, C1 and vref to the mid-rail level |
| div_rst | out | 1 | holds the divider in reset |
| locked | out | 1 | lock flag |
| cal_fail | out | 1 | the band search ended at an end code still on the wrong side, and no lock has followed |

Every output except rdata, s and div_rst comes straight from a flop, so no decode glitch reaches the analog blocks. div_rst is the AND of the sequencer's flop and the search's, and the two never change in opposite directions on one edge.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | DIVIDE | 4:0 | 16 | divide ratio N, 12 to 18. A write outside that range is dropped. A write sends the loop back through preset and search, or marks the band invalid in standby |
| 1 | BAND | 7, 2:0 | 0 | bit 7 turns the band override on and bits 2:0 hold its code. A write restarts from preset, and with the override on the search is skipped |
| 2 | CONTROL | 5:4, 0 | 0x10 | bits 5:4 are the pump code (1 after reset) and bit 0 is standby |
| 3 | STATUS | 5:3, 2, 1, 0 | | read only. Bits 5:3 give the band in use, bit 2 is high during the search, bit 1 is cal_fail and bit 0 is locked |

## Sequence

Every step counts reference cycles, and the RTL names each count as a parameter.

| Step | Cycles | What happens |
|---|---|---|
| bias wait | 50 | after the reset release, preset and pfd_en low, div_rst high |
| preset | 25 | preset high |
| band trials | 3 of 32, each after a 2-cycle gap | binary search over codes 0 to 7 with preset still high. More than 32 divided cycles means too fast, so the next trial takes a higher code |
| final choice | 64 for the code found, then 64 for one neighbour, each after a 2-cycle gap | the neighbour is on the side the first 64-cycle count points to, and the count nearer 64 wins, a tie keeping the lower code |
| acquire | 1 | preset falls, and one cycle later pfd_en rises and div_rst falls on the same edge |
| locked | 20 | consecutive lock_ok periods |
| loss | 32 | consecutive periods with lock_ok low, or a 64-cycle count off by two or more, sends the loop back to preset and search |
| wake | 10 | clamp wait after standby, then pfd_en and div_rst are released on one edge with no search |

With the neighbour, the search takes 3 × 34 + 2 × 66 = 234 cycles (4.68 us). A first 64-cycle count of exactly 64 keeps the code found and skips the neighbour. When the code found is 7 and still fast, or 0 and still slow, there is no neighbour, so cal_fail is set and acquire goes on with that code. The search only sees the band at mid-rail, and the end band may still reach the target nearer a rail. A lock proves it does, so lock clears cal_fail, and a cal_fail that stays high means the target lies outside the end band.

The band-valid flag is set at the end of a search (or when an override is taken) and cleared whenever preset starts and by a DIVIDE or BAND write. A standby that interrupts preset or the search therefore finds it clear and searches again on wake.

lock_ok passes through two flops, and lock_detect holds every counter clear while pfd_en is low and for two cycles after it rises. A lock_ok level that the PFD gives while it is held in reset, or in the period that pfd_en rises, is never counted.

## Divided count

The divided clock drives a 9-bit binary counter and its Gray copy in their own domain, reset by rst_n. We never stop or clear it. The reference domain samples the Gray value through two flops and converts it back, and each window's count is the difference of two readings. The loss check reads the second flop. The band search has to set the next code inside its two-cycle gap, so it reads the first flop on the edge after div_rst rises. The divider is held from that edge on, so the value is still, and the flop has had a whole period to settle.

We chose this over a request and acknowledge pair because the divider is held in reset in every gap of the search, so a handshake that needs divided edges to finish would stall there.

## Testbench

benches/logic.py (bench `logic`, `make logic`) synthesises each module and the top in Yosys with read_slang and fails on any latch or combinational loop (read_slang turns an incomplete always_comb into a loop, so Yosys check -assert runs beside the latch search). It then runs the reset test in Icarus (tb/reset_test.sv), which leaves every register unknown, applies reset and counts every output bit that is X or Z during reset and in the 120 cycles after, at all four read addresses. Last, it runs the cocotb cases of tb/test_loop.py, which close the RTL around impelo/plant.py.

The plant steps one reference period at a time with the controls the RTL set on that period's opening edge. It integrates the pump charge through the model's exact R, C1, C2 response, advances the ring through the chosen band's curve and schedules the divided edges, and it drives lock_ok high for a period whose one-sided pump time stayed under 100 ps. Its parameter sets in tests/cases/ hold the band ends of the ring bench at tt (-40 and 125 °C, schematic) with the schematic's Icp and filter. Every figure below comes from that plant, not from a transistor run.

| Case | Parameter set | What it checks |
|---|---|---|
| cold_lock_tt_cold_n12 to n18, cold_lock_tt_hot_n12 to n18 | both | lock within 10 us of reset (the specification's cold lock), the sequence timing above, locked at N × 50 MHz within 0.2% with vctrl within 0.5 to 1.25 V, cal_fail low |
| target_below_fast_band | 125 °C | every band scaled by 0.93 at N = 18, so the trials end on band 1, whose slow end is 900.6 MHz, and the final choice must take band 2 and lock |
| relock_after_standby | 125 °C | 100 us of standby, then relock within 2 us with no preset, the same band and the clamp wait |
| divide_written_in_standby | 125 °C | N from 15 to 17 in standby, then a full search and lock at 850 MHz |
| standby_during_search | 125 °C | standby in the first trial, then a full search on wake and lock |
| small_frequency_error | 125 °C | the locked band moves so its slow end is 1% above the target, and lock must be lost and the search must start again |
| count_loss_with_lock_ok_stuck | 125 °C | after lock, lock_ok stuck high and the band moved so its slow end is 4% above the target, so only the 64-cycle count can see the loss |
| steady_phase_error | 125 °C | a leak answered by 150 ps of up current each period from the release on, which must never show lock |
| unreachable_too_slow, unreachable_too_fast | 125 °C | every band scaled by 0.6 at N = 18, or by 1.8 at N = 12, so cal_fail is set and held, acquire goes on, and locked stays low |
| end_band_fast_at_preset | 125 °C | every band scaled by 1.45 at N = 12, so band 7 runs near 660 MHz at mid-rail but reaches down to 495 MHz. cal_fail is set from the end of the search and cleared by the lock in band 7 |
| band_override | 125 °C | band 3 by override at N = 17 locks with no search count |
| lock_ok_high_in_reset | 125 °C | lock_ok forced high from reset on, and locked must not rise sooner than 20 cycles after pfd_en |

A case that fails stays in the list and counts as a miss in `failures`.

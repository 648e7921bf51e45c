# Preset reached C1 only through R

The preset switches tied vctrl and vref to vmid, and C1 charged from vctrl through the filter's R. With the re-sized filter that time constant is 0.4 us (10 kOhm and 40 pF), close to the whole 0.5 us preset, so the first band trial began with C1 far from the preset level and vctrl pulled off by it.

We gave C1 its own preset switch in cp_scf, driven by the same pon signal as the vref switch, so C1 takes the preset level through about 2.4 kOhm at ss_hot (an ngspice operating point of the switch pair at mid-rail) in place of R.

The preset bench (benches/preset.py) starts the split loop from 0 V with the supply, waits 50 reference cycles for the bias, holds preset for 25, and reads vctrl, C1 and vref against vmid when the first trial would start, 1.5 us after power-up. Row preset_settled holds the worst of the three within 10 mV. These are `signoff sim ... preset` runs on the schematic. The runs without the switch had its two gates tied off in a working copy of cp_scf.spice, which was not kept.

| Corner | Worst error, C1 through R | Worst error, own switch | Last time outside 10 mV after preset rises |
|---|---|---|---|
| tt | 280.1 mV (C1) | 0.73 mV (vref) | 0.317 us |
| ss_hot | 362.4 mV (C1) | 4.61 mV (C1) | 0.394 us |
| ff_cold | not run | 0.22 mV (vref) | 0.234 us |
| ss_hot process and supply at -40 C | not run | 2.90 mV (C1) | 0.350 us |

The 40 pF step pulls vmid down to 0.13 V at tt when preset rises, and the mid-rail buffer brings it back, so that vmid moves by 1 mV at most over the run's last 0.1 us. In standby the C1 switch stays open, and the bench's 100 us hold moves C1 by at most 0.13 mV at ss_hot, at either end of the control range.

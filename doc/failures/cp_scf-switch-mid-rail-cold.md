# Filter switches that stop conducting near mid-rail when slow and cold

The switched-capacitor filter's sampling, sharing and vref preset switches had standard-Vt PMOS halves beside small NMOS halves. At ss, 1.71 V and -40 C the pair has a gap near mid-rail, as the pump's own switches had (pump-switch-dead-zone.md): the NMOS half needs its source well under mid-rail and the PMOS half well above it. There vref crawled back to vctrl. The filter row's deck, run on the old filter at that corner (development run, schematic, circuits of commit b9272a3), removed 2.2% of a -20 mV error per period at 1.05 V, 0.11 of the capacitor ratio, and 10 periods after a start 20 mV off vctrl vref was still 17.0 to 18.9 mV off at 0.95 and 1.05 V. From 0.45 to 0.75 V the same filter removed 0.20 to 0.21 a period, as its capacitor ratio of 0.201 gives. The design review (finding 44) traced 220 ps of static phase error to a vref left behind this way after a preset.

We moved the PMOS half of every filter switch and its dummies to pfet_01v8_lvt, as we did for the pump's switches and the C1 preset switch. The sampling switch's PMOS and its dummy went from 0.3 to 0.35 um, the low-Vt device's shortest length. The widths stay, since the half-size dummies already sit at the low-Vt device's narrowest, 0.42 um. With the sharing switch at the same length (below), the pump bench at ss and -40 C now prints scf_tracking = 0.913, the slowest start removing 18.3% a period at 0.85 V, and 1.014 to 1.025 at the other corner and temperature ends (commit 85e0832, schematic). The loop bench at ss, 1.71 V and -40 C, which had settled at +89.0 ps after the step to N = 17 with vctrl at 1.09 V, now reads -20.6 ps (balance) and -17.6 ps (tail mean) there, and -16.0 and -18.7 ps at N = 16 (commit 85e0832, schematic). Those two N = 17 figures differ by 3.01 ps, over the bench's 3 ps settling test, so the bench stops with an error there.

The first cut kept the sharing switch and its dummies at 0.5 um. It tracked, but the low-Vt PMOS moved the filter's settled offset. We read the offset with the filter row's deck started on vctrl and run for 30 periods (development runs, schematic). At ss, 1.71 V and 125 C vref settled 0.12 to 0.20 mV below vctrl with the old filter and 0.18 to 0.81 mV below with the low-Vt halves at 0.5 um. At tt and at ff, both at 125 C, it reached 0.85 and 0.90 mV. A run with only the sharing switch's PMOS halves back at standard Vt read 0.18 mV at worst, which placed the cause there. With the sharing switch and its four dummies at 0.35 um the worst settled offset is 0.115 mV over 0.45 to 1.3 V at both temperature ends of every corner (ff, 1.89 V and -40 C, at 1.3 V, circuits of commit 85e0832).

The low-Vt halves leak 5.6 times less from their sidewalls than the standard ones, which broke the balance of n and p junction leakage on vref in standby (cp_scf-standby-droop.md). The model bench's leak deck at ss_hot read 5.8 pA out of vref before the change and 75.3 pA after, about 11 mV of droop in 100 us. A standard-Vt PMOS held off with its drain and source on vref (xpleak, 4.4 um wide) puts the lost sidewall back, and the same deck reads 1.1 pA. The junction models give the same currents at 125 C at every process corner. The model bench's droop_vref_mv, vref's change over 100 us of standby, went from -0.87 to -0.16 mV at ss_hot and from -0.24 to +0.05 mV at tt (model bench at commit 85e0832, schematic, against the model bench at b9272a3 at ss_hot and that tt run's leak deck with the filter of b9272a3).

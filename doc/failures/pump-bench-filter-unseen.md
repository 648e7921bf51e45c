# Pump bench that could not see its filter

The pump bench ties vref to vctrl through 100 Ohm at every point of the mismatch sweep, so that each point settles in three periods. Its one filter run starts at 0.9 V and code 1 with vref already at vctrl, and reads vref less vctrl after 30 periods (vref_error_mv). A filter that does not conduct keeps vref where it started, so it reads 0.0 mV there. The design review (finding 45) saw exactly this in a CI run at ss and -40 C, while the filter's switches had stopped conducting near mid-rail (cp_scf-switch-mid-rail-cold.md). The locked pump rows name the pump with its switched-capacitor filter, so the sweep's figures said nothing about vref.

The filter now has a row of its own, scf_tracking, run by the pump bench (benches/scf.py). A deck holds cp_scf and its clocks alone, with a 50 MHz reference and neither standby nor preset, one copy for each start on its own forced vctrl. vref starts 20 mV above and 20 mV below vctrl at every 0.1 V from 0.45 to 1.3 V, and is read late in phase 1 of each period, while it holds. impelo/tracking.py fits each start's fraction of the error removed per period from the steps between its first 10 periods, which shrink by the same ratio whatever level the error settles to. The slowest start, over the capacitor ratio Cs/(Cs+Ch) that an AC run reads from the netlist's two MIM capacitors, must be at least 0.5 at both temperature ends of every corner. A start that does not begin 20 mV off, an error that grows, stops or overshoots, and a period that cannot be read all stop the bench.

The mismatch sweep still ties vref to vctrl, and says that it may because this row holds the filter's own tracking. On the old filter at ss and -40 C the row's deck read 0.111 (development run, schematic, circuits of commit b9272a3), so the row fails there as it should. With the low-Vt switches the pump bench reads 0.913 there and 1.014 to 1.025 at the other corner and temperature ends (commit 85e0832, schematic). The row costs one deck a run, 57 to 83 s of each pump run's 159 to 199 CPU s at commit 85e0832, about 7 CPU minutes over the six runs.

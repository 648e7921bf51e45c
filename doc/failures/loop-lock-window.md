# Loop bench releases the PFD before a reference edge

In the clean-clone CI run neither loop run locked from its release, and the plot (doc/lock_transient.png) shows why. To set the phase error, the bench releases pfd_en and div_rst together 0.5 ns before a reference edge (1 ns of error less 1.5 ns of divider latency). The PFD then catches that reference edge at once, while the first divided edge comes a whole reference period later, so up stays on for about 20 ns. That dumps about 1 pC on the filter, vctrl jumps to 1.4 V and the phase error swings by up to 8 ns before the loop pulls back. This is the kick that the design review warned of for a release at the wrong edge.

At tt the phase run then decays only to -119 ps in its 70 cycles, so 20 edges within 100 ps are never seen, and lock_typical fails. The divide run at tt recovers from the same kick, relocks 0.86 us after N goes from 16 to 17 and holds to the end. At ss_hot the phase run ends at -164 ps. The pump's static phase error (about -55 ps at tt, more at ss_hot, see pump-static-phase-error.md) uses half of the 100 ps window as well.

The fix is in the bench: release pfd_en just after a reference edge, as the sequencer will, and set the phase error with div_rst alone. An earlier tt run released both 1 ns after the edge, started at +2.5 ns, and locked after 61 cycles without the kick.

The lock bench now does this. pfd_en rises 0.3 ns after a reference edge, as from the sequencer's flip-flop, and div_rst falls 0.75 ns before that edge, so the first divided edge lags the next reference edge by about 1 ns. At tt (lock bench, schematic, reltol 1e-3) the run starts from +1.16 ns, undershoots to -128 ps, and flags lock 0.96 us after the release, ending at -44.3 ps over its last 20 edges. Row lock_typical is met. The start error is not exactly 1 ns, because the ring's phase when div_rst falls moves the first divided edge by up to one oscillator period, so the bench prints the error it starts from.

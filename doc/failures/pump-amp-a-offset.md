# Op-amp A's offset set the static phase error

Op-amp A shared cp_amp with op-amp B, and that cell's 8 um² input pairs and folded-cascode loads were sized for headroom. The loads ran at two to three and a half times the pairs' gm (185 uS in each folded source and 334 uS in each mirror device, against 46 and 54 uS in the NMOS and PMOS input devices, idle pump at tt), so their threshold mismatch reached the input nearly whole. Steer then sat 4.33 mV rms from vref over 20 seeds, worst -7.57 mV. At the 3.2 ps a millivolt of design review finding 43 that is about 14 ps rms of static phase error and 24 ps at the worst seed, beside the loop's own -8 to -11 ps and the 30 ps limit. The pump bench's mismatch samples read the sources alone, so no row saw it.

Growing cp_amp by gate area alone would have put about 1 pF of gate on vref and moved op-amp B's mirror pole (finding 52). Op-amp A now has a cell of its own, cp_amp_a, and op-amp B keeps cp_amp as it was.

| Part | cp_amp | cp_amp_a |
|---|---|---|
| Input pairs, NMOS and low-Vt PMOS | 8/1 | 32/1, four 8 um fingers |
| Folded sources | 32/2 | 32/2 over 10 kOhm, 0.2 V at tt |
| Sources' diode | bp, shared with the tails | its own 8/2 diode over 40 kOhm, 5 uA |
| NMOS mirror | 16/1 | 32/1 over 6.9 kOhm, 0.15 V at tt |
| NMOS cascode bias vcn | diode | diode over 30 kOhm, lifted by the mirror's drop |
| PMOS cascode bias vcp | diode | diode under 40 kOhm, half the sources' drop |

Degeneration divides each load's share by one plus its gm times R, about 2.8 in the sources and 3.6 in the mirror. The resistors are 82 to 120 um² so that their own mismatch adds about 0.3 mV at the input. The pairs are wide rather than long so that they run nearer weak inversion. At 32/1 the PMOS pair has 73 uS where 16/2 gave it 48 uS.

Our first try lowered vcp by the whole of the sources' drop and kept the 16/1 mirror. The op-amp reference grows by half from -40 to 125 °C, and so do the drops, so the PMOS cascode XC1 went into triode when hot (-14 mV at tt and 125 °C, -84 mV at ff, 1.89 V and 125 °C). The wider mirror lowers its gate node d1, and with half the shift on vcp every source, cascode and mirror device stays at least 70 mV out of triode in the pump bench runs below. The tails still leave saturation at one end of the range, where the pairs hand over, as in cp_amp.

The offset comes from a development deck of op-amp A in the pump, run outside CI. It holds bias, cp and the filter with both sources steered and vref and vctrl forced to 0.9 V at code 1, and reads steer less vref from the operating point for 20 fixed seeds of the kit's mismatch (tt, schematic). Both designs carry the same seeds, but the draws land on different devices, so the samples compare as a spread and not one by one.

| Design | -40 °C | 27 °C | 125 °C | Worst at 27 °C |
|---|---|---|---|---|
| cp_amp (b9272a3) | 4.37 mV rms | 4.33 mV rms | 4.31 mV rms | -7.57 mV |
| cp_amp_a (f890659) | 1.62 mV rms | 1.61 mV rms | 1.63 mV rms | 5.15 mV |

The worst seed gives about 16.5 ps by the same slope. Most of what is left comes from the low-Vt PMOS pair, whose threshold difference is 1.93 mV rms over the 20 seeds against 0.91 mV for the NMOS pair of the same area.

The larger pairs load vref more. At 1 MHz, with both op-amp loops closed, op-amp A's input takes 107 fF against 27 fF before (op-amp B 27 fF), and its two vref-side devices have 203 fF of gate capacitance. That is no longer several times below the 400 fF holding capacitor, so we doubled the holding and sampling capacitors together, to 784 and 190 fF, which keeps their ratio at 4.1. vref's capacitance in the same deck rose from 470 to 945 fF.

The pump bench at f890659 (schematic) keeps its rows. Op-amp B's margins are as before, since its cell did not change.

| Corner | Worst mismatch | Op-amp A margin, codes 0 to 3 | Op-amp B margin, least | Bench CPU |
|---|---|---|---|---|
| tt, -40 °C | 0.028% | 84.9 to 85.0 degrees | 70.3 degrees | 137 s |
| tt, 125 °C | 0.046% | 85.8 to 86.0 degrees | 59.1 degrees | 138 s |
| ss_hot at -40 °C | 0.015% | 86.0 to 86.2 degrees | 73.0 degrees | 122 s |
| ss_hot at 125 °C | 0.038% | 87.0 to 87.1 degrees | 61.6 degrees | 112 s |
| ff_cold at -40 °C | 0.028% | 82.8 degrees | 67.6 degrees | 136 s |
| ff_cold at 125 °C | 0.094% | 83.5 to 83.6 degrees | 56.4 degrees | 105 s |

Before the change op-amp A read 91.8 degrees at tt and -40 °C and 93.6 degrees at tt and 125 °C in the same bench at b9272a3. Its output stage sources 128 uA at ss, 1.71 V and -40 °C (development deck), 1.47 times code 3's 87.2 uA there, against 137 uA before. The pump bench prints no steer offset for its mismatch samples yet, and no row holds the implied phase error.

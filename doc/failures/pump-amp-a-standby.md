# Op-amp A floated in standby

Standby turned op-amp A's bias off through XAoff in cp_core and its output diode off inside cp_amp, so its first stage, its output and steer floated. In the standby operating point of a development deck (bias, cp and the filter, vref and vctrl forced to 0.9 V, tt, schematic, b9272a3) steer sat 12.5 mV below vref at -40 °C and 0.88 V below it at 125 °C. The model bench's wake run starts from the standby operating point and read steer 299.3 mV below vref at the wake (tt, b9272a3). At the wake the output device drove steer before the first stage controlled the sink, steer overshot and the input pair dragged the held vref, by up to -35 mV in the runs of design review finding 46. Biasing the first stage alone through standby leaves the loop open, because the sink can pull steer down but not up (finding 51).

Op-amp A now stays closed on steer through standby, with no park switch on steer. Its bias and first stage run (XAoff is gone), and en opens only the larger leg that feeds its output diode, so the output keeps a quarter of its running current, about 50 uA at tt. An eighth held steer too, but at ff, 1.89 V and 125 °C the first stage's output then moved far enough to leave steer 0.97 mV below vref, and a quarter gives 0.53 mV there with 76 degrees of margin in place of 61 (development deck, code 1, 0.9 V).

The pump bench now also runs op-amp A in standby at the loop's code over the whole range, with vref forced, every steering switch off and its loop opened as in the running case. Its figures at f890659 (schematic):

| Corner | steer less vref, largest | Loop gain, least | Phase margin, least |
|---|---|---|---|
| tt, -40 °C | 0.04 mV | 105.3 dB | 74.2 degrees |
| tt, 125 °C | 0.29 mV | 83.7 dB | 74.9 degrees |
| ss_hot at -40 °C | 0.03 mV | 105.1 dB | 76.0 degrees |
| ss_hot at 125 °C | 0.21 mV | 88.6 dB | 77.0 degrees |
| ff_cold at -40 °C | 0.05 mV | 104.1 dB | 71.8 degrees |
| ff_cold at 125 °C | 0.60 mV | 76.7 dB | 72.3 degrees |

The largest error sits at 0.45 V, where only the PMOS pair runs. The model bench at tt then reads steer 0.0 mV from vref at the wake, against -299.3 mV before.

| Model bench, tt | b9272a3 | f890659 |
|---|---|---|
| pump_standby_ua | 166.0 | 299.2 |
| wake_steer_offset_mv | -299.3 | -0.0 |
| wake_charge_fc | -14.35 | -9.27 |
| replica_settle_ns | 90.9 | 105.9 |
| relock_us | 1.48 | 1.48 |
| vref_capacitance_ff | 581.8 | 1149.2 |
| droop_vref_mv | -0.24 | -0.12 |

The pump draws 133 uA more in standby, which is op-amp A's bias, its first stage and a quarter of its output stage. The larger vref capacitance comes from the doubled holding and sampling capacitors of the offset change (pump-amp-a-offset.md). The model bench ran at tt alone, and no row holds steer at the release yet.

# The pump bench judged the range with vref tied

The pump bench's sweep holds vref at vctrl through 100 Ohm at every point, and its one filter run starts at 0.9 V with vref already there. A filter that stops conducting still reads 0.0 mV that way, and the static phase error it causes shows in no pump row. At ss, 1.71 V and -40 C the loop bench saw it as +88.8 ps after the step to N = 17 (vctrl 1.09 V).

The range row now reads the static phase error from a deck with the PFD on in-phase edges and vref from the pump's own filter, each point run from the last one's state. At ss, 1.71 V and -40 C on the present filter, vref is still far behind vctrl after 50 periods from a 0.1 V step through the middle of the range, and the point fails its settling test (pump bench, ss_hot at -40 C, 4e6d962, schematic).

| vctrl | vref less vctrl, last window | Static phase error |
|---|---|---|
| 0.85 V | -0.77 mV | +10.0 ps, not settled |
| 0.95 V | -44.4 mV | +182 ps |
| 1.05 V | -115 mV | +498 ps |
| 1.15 V | -142 mV | +635 ps |
| 0.875 V, after 1.3 V | +51.2 mV | -205 ps |

This is the filter's gap of design review finding 44, whose fix is made in the filter. With vref tied by hand in a development run at reltol 3e-4, whose periods scatter by a few ps, the points from 0.85 to 1.15 V read -3 to +9 ps, which separates it from the error near the top of the range (pump-range-top-cold.md).

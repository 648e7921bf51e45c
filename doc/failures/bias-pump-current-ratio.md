# Pump current off by 10% from the mirror drain voltages

The pump current is copied twice, by a PMOS at a 0.4 ratio and then by an NMOS mirror at 2.5. With the nominal 2.5 ratio icp_ref came out at 27.5 uA at tt instead of 25 uA. The PMOS copy sees 0.2 V more drain voltage than the pass device, and the output NMOS sits near 1.05 V against 0.69 V on its diode, so the two channel-length errors add up. We trimmed the output device to W = 19.2 um (2.4 units), which gives 24.9 uA at tt. The error tracks the load voltage, so a pump whose diode sits far from 1.05 V will see a few percent more or less.

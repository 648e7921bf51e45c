# Floor mirror kept running in standby

In standby the first cut pulled the floor diode's gate to ground but left the 7.7-times floor mirror on, so its 77 uA flowed straight into the pull-down. We put a PMOS switch driven by stby in series with the floor mirror's drain. Standby now draws only the 10 uA that the bias block sinks from ivco_ref, and out stays at 0 V.

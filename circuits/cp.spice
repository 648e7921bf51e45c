* Clamped charge pump
.subckt cp vdd vss up upb dn dnb ref stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl c1 vref
Xcore vdd vss up upb dn dnb stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl steer rep vbn amp_en ibias_a ibias_b cp_core
* op-amp A buffers vref onto the steering node, its output stage biased from the op-amp reference,
* and stays closed on steer through standby at a quarter of its output current
Xamp_a vdd vss vref steer first_a steer iamp_ref ibias_a amp_en cp_amp_a
* op-amp B drives the down-source gate from its first stage, its output stage parked, and runs through standby
Xamp_b vdd vss vref rep vbn vss vdd ibias_b vdd cp_amp
Xscf vdd vss ref stby preset vmid vctrl c1 vref cp_scf
.ends cp

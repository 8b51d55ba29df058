* metsdd bench fixture: reference current, anode, charge injection and output load

* reference current from the chip's PMOS mirror, with its real compliance
Iref_core iref_gate 0 dc {iref_value} pwl(0 {iref_value * iref_start} {t_ramp} {iref_value})
* The reference branch is the bench's; only the current into the iref pin (Viref) is the channel's.
XMref_diode iref_gate iref_gate vdda vdda sg13_hv_pmos w=4u l=2u
XMref_out   iref_out  iref_gate vdda vdda sg13_hv_pmos w=4u l=2u
Viref iref_out iref 0

* anode
.include benches/anode.inc

* charge injection: a pulse with 20 ns edges from 50 ohm through a MIM capacitor
Vpulse pulse_source 0 pulse(0 {-vinj} {t_inject} 20n 20n 1 2)
Rpulse pulse_source pulse 50
Vsense pulse injection 0
XCinj injection in cap_cmim w=2.58u l=2.58u

* output load
Cload out 0 1p

* metsdd bench fixture: supplies, reference current, anode, charge injection and output load

.param kt_shot = {1.380649e-23 * 300.15}
.param gshot = {sqrt(2 * 1.602176634e-19 * ileak / (4 * kt_shot * 1k))}

* channel
xch in out iref bias_en reset vdda vddd 0 metsdd_channel

* reference current from the chip's PMOS mirror, with its real compliance
Iref_core iref_gate 0 dc {iref_value} pwl(0 {iref_value * iref_start} {t_ramp} {iref_value})
* The reference branch is the bench's; only the current into the iref pin (Viref) is the channel's.
XMref_diode iref_gate iref_gate vdda vdda sg13_hv_pmos w=4u l=2u
XMref_out   iref_out  iref_gate vdda vdda sg13_hv_pmos w=4u l=2u
Viref iref_out iref 0

* anode: capacitance, leakage drawn out of the input, and the leakage's shot noise
* The shot noise is a 1 kohm resistor's thermal noise, held at 27 C, through a noiseless
* transconductance sized so that the current density is 2*q*ileak.
Canode in 0 200f
Ileak in 0 dc {ileak}
Rshot shot 0 1k temp=27
Gshot in 0 shot 0 {gshot}

* charge injection: a pulse with 20 ns edges from 50 ohm through a MIM capacitor
Vpulse pulse_source 0 pulse(0 {-vinj} {t_inject} 20n 20n 1 2)
Rpulse pulse_source pulse 50
Vsense pulse injection 0
XCinj injection in cap_cmim w=2.58u l=2.58u

* output load
Cload out 0 1p

* metsdd bias distribution in power-down: the drawn bias_dist alone, every current that it takes from vdda
* In power-down en is low and en_b at vdda. The blocks fed by bias_dist hold their bias lines as
* they do then: csa_core and the shaper pull ib_core and ib_ota to vdda, and csa_core clamps ib_mf to
* vss. The reference current keeps flowing into the iref pin's mirror, on a supply of its own so that
* its diode branch stays out of the sum.
Vdda vdda 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Ven en 0 0
Ven_b en_b 0 {vdd}

* reference current from the chip's PMOS mirror, with its real compliance
Iref_core iref_gate 0 2u
XMref_diode iref_gate iref_gate ref_supply ref_supply sg13_hv_pmos w=4u l=2u
XMref_out   iref_out  iref_gate ref_supply ref_supply sg13_hv_pmos w=4u l=2u
Viref iref_out iref 0

* the bias lines as the fed blocks hold them in power-down
Vib_core ib_core 0 {vdd}
Vib_ota ib_ota 0 {vdd}
Vib_mf ib_mf 0 0
* the shaper's input gate on vref_sh, about 0.2 pF
Cvref_sh vref_sh 0 200f

xbias iref ib_core ib_mf ib_ota vref_sh en en_b vdda 0 bias_dist

.control
* A failed operating point falls back to a transient one without an error, so the current is taken
* from the end of a transient that starts from the operating point.
tran 10n 20u
let idd = -i(vdda) - i(vib_core) - i(vib_ota) + i(viref)
meas tran idd_a avg idd from=15u to=20u
meas tran iref_a avg i(viref) from=15u to=20u
let idd_ua = idd_a * 1e6
let iref_ua = iref_a * 1e6
print idd_ua iref_ua
.endc
.end

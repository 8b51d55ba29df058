* anode: 200 fF, leakage drawn out of the input, and the leakage's shot noise
* The shot noise is that of a diode carrying the same current, so its density is 2*q*ileak at
* the circuit's own temperature. Only the diode's AC current reaches the input, through the
* capacitor and a noiseless copy, so the DC leakage stays exactly ileak. Is is large so that the
* diode sits near 0 V and gmin takes no share of its current.
Canode in 0 200f
Ileak in 0 dc {ileak}
Ishot 0 shot dc {ileak}
Dshot shot 0 shot_diode
Cshot shot shot_ac 1u
Vshot shot_ac 0 0
Fshot 0 in Vshot 1
.model shot_diode d(is=1n)

* metsdd recovery: shaper baseline back within 5 mV after 100 fC, at 10 pA
.param ileak = 10p
.param t_inject = 1u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(pre_out) v(pulse) i(vsense)

.control
set wr_singlescale
set wr_vecnames

* calibrate the injection capacitor at this corner
tran 5n 1.2u 0 5n
let charge_cal = integ(i(vsense))
let swing = v(pulse)
let farad = charge_cal[length(charge_cal) - 1] / swing[length(swing) - 1]
echo "injection_f = $&farad" > figures.txt

* alter takes no $& inside its vector, so the step goes through a text variable
let step = -100e-15 / farad
set step_text = "$&step"
alter @vpulse[pwl] = [ 0 0 5u 0 5.02u $step_text ]
tran 10n 150u 0 10n
wrdata recovery.txt v(out) v(pre_out) i(vsense) v(pulse)
.endc
.end

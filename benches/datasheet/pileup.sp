* metsdd pile-up: 1 fC 5 us after 20 fC, against a lone 1 fC, at 10 pA
.param ileak = 10p
.param t_inject = 1u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(pulse) i(vsense)

.control
set wr_singlescale
set wr_vecnames

* calibrate the injection capacitor at this corner
tran 5n 1.2u 0 5n
let charge_cal = integ(i(vsense))
let swing = v(pulse)
let farad = charge_cal[length(charge_cal) - 1] / swing[length(swing) - 1]
echo "injection_f = $&farad" > figures.txt

* steps of the injection source for 20 fC at 2 us and 1 fC at 7 us
* alter takes no $& inside its vector, so the values go through text variables.
let large = -20e-15 / farad
let small = -1e-15 / farad
let both = large + small
set large_text = "$&large"
set small_text = "$&small"
set both_text = "$&both"
echo "t_small = 7e-6" >> figures.txt

* The 1 fC response next to the 20 fC one is the difference of the runs with and without it.
alter @vpulse[pwl] = [ 0 0 2u 0 2.02u $large_text ]
tran 5n 16u 0 5n
wrdata pulse_large.txt v(out) i(vsense) v(pulse)
alter @vpulse[pwl] = [ 0 0 2u 0 2.02u $large_text 7u $large_text 7.02u $both_text ]
tran 5n 16u 0 5n
wrdata pulse_both.txt v(out) i(vsense) v(pulse)
alter @vpulse[pwl] = [ 0 0 7u 0 7.02u $small_text ]
tran 5n 16u 0 5n
wrdata pulse_small.txt v(out) i(vsense) v(pulse)
.endc
.end

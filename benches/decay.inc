* decay after 1 fC at 10 pA and the DC levels of pre_out for I0
.param ileak = 10p
.param t_inject = 20u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(pre_out) i(vsense) v(pulse)

.control
set wr_singlescale
set wr_vecnames

.include benches/i0_levels.inc

* tail after 1 fC
* The tail runs at abstol=1e-12. At 1e-15 and 1e-13 the transient's operating point fell back to a
* transient one for the channel with a wrong replica count at slow_hot and at two typ samples; at typ
* the constant moved from 104.6 to 105.4 us between 1e-15 and 1e-12.
option abstol=1e-12
tran 0.2u 1m 0 2u
wrdata tail.txt v(pre_out) i(vsense) v(pulse)
.endc

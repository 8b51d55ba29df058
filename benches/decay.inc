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
option abstol=1e-15
tran 0.2u 1m 0 2u
wrdata tail.txt v(pre_out) i(vsense) v(pulse)
.endc

* metsdd I0: DC levels of pre_out at 100, 30 and 10 pA, from which I0 and N*Ut are fitted
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

.control
.include benches/i0_levels.inc
.endc
.end

* metsdd supply rejection: shaper output against a small signal on vdda, awake at 10 pA
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

.control
set wr_singlescale
set wr_vecnames
alter vdda acmag = 1
ac dec 20 1k 10meg
let out_gain = v(out)
wrdata psrr.txt real(out_gain) imag(out_gain)
.endc
.end

* metsdd supply rejection: shaper output for a small signal on each supply pin, and its rms noise, at 10 pA
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* output noise over the band of the ENC; the noise plots are named by the analyses before them, so it runs first
alter vpulse acmag = 1
noise v(out) vpulse dec 20 10 100meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
alter vpulse acmag = 0

* one supply at a time
alter vdda acmag = 1
ac dec 20 1k 10meg
let out_gain = v(out)
wrdata psrr_vdda.txt real(out_gain) imag(out_gain)
alter vdda acmag = 0

alter vddi acmag = 1
ac dec 20 1k 10meg
let out_gain = v(out)
wrdata psrr_vddi.txt real(out_gain) imag(out_gain)
alter vddi acmag = 0

* vdda and vddi from one regulator, moving together
alter vdda acmag = 1
alter vddi acmag = 1
ac dec 20 1k 10meg
let out_gain = v(out)
wrdata psrr_common.txt real(out_gain) imag(out_gain)
alter vdda acmag = 0
alter vddi acmag = 0

alter vddd acmag = 1
ac dec 20 1k 10meg
let out_gain = v(out)
wrdata psrr_vddd.txt real(out_gain) imag(out_gain)
alter vddd acmag = 0

.endc
.end

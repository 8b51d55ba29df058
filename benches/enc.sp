* metsdd ENC: .noise at the shaper output at 10 pA, over the shaper peak for one delivered electron
.param ileak = 10p
.param t_inject = 2u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* output noise with every generator's share
alter vpulse acmag = 1
noise v(out) vpulse dec 20 10 100meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > noise_parts.txt

* peak for the delivered charge
tran 5n 6u 0 5n
wrdata pulse.txt v(out) i(vsense) v(pulse)
.endc
.end

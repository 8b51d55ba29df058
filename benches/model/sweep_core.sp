* metsdd ENC against peaking time: transistor channel at 10 pA, the model's shaper on its pre_out
.param ileak = 10p
.param t_inject = 4u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear

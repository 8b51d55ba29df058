* metsdd charge amplifier loop gain, awake and in reset, probed between pre_out and pre_fb
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

* probe_x is pre_out, the follower output; the shaper loop stays closed
xch in out out probe_x pre_fb iref bias_en reset tsel supply_ok vddi vdda vddd 0 metsdd_channel
Vprobe probe_x pre_fb dc 0 ac 0
Iprobe 0 probe_x dc 0 ac 0

.include benches/loop_gain.inc
.end

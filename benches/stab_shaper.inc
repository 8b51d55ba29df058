* metsdd shaper amplifier loop gain, awake and in input reset, probed between out and out_fb
* (the deck's body, shared by benches/stab_shaper.sp and benches/shaper_stab.sp)
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

* probe_x is the OTA output; the 1 pF load stays on it
xch in probe_x out_fb pre_out pre_out iref bias_en reset tsel supply_ok vddi vdda vddd 0 metsdd_channel
Vprobe probe_x out_fb dc 0 ac 0
Iprobe 0 probe_x dc 0 ac 0
Vout probe_x out 0

.include benches/loop_gain.inc

* metsdd model characterisation: charge amplifier open loop at 10 pA
* The inductor keeps the DC loop through Mf and the divider closed and the capacitor opens it
* above a few hertz, so the operating point is that of the closed channel.
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

xch in out out pre_out pre_fb iref bias_en reset tsel supply_ok vddi vdda vddd 0 metsdd_channel
Lbreak pre_out pre_fb 1e9
Cbreak pre_fb 0 1
Iprobe 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let input = v(in)
let pre = v(pre_out)
let injected = i(vsense)
wrdata open_loop.txt real(input) imag(input) real(pre) imag(pre) real(injected) imag(injected)
.endc

* metsdd model characterisation: closed channel at 10 pA, DC levels, transfers, noise and 1 fC
.param ileak = 10p
.param t_inject = 4u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear

* unit current into the input for the transfers and the input-referred noise
Iprobe 0 in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

.include benches/i0_levels.inc
option abstol=1e-15

* transfers from the input current
alter iprobe acmag = 1
ac dec 20 10 100meg
let input = v(in)
let pre = v(pre_out)
let shaped = v(out)
wrdata transfer.txt real(input) imag(input) real(pre) imag(pre) real(shaped) imag(shaped)
op
let level_pre = v(pre_out)
let level_out = v(out)
echo "pre_out_v = $&level_pre" >> figures.txt
echo "out_v = $&level_out" >> figures.txt

* noise at pre_out, referred to the input current
noise v(pre_out) iprobe dec 20 10 100meg
setplot noise1
wrdata noise_pre.txt inoise_spectrum onoise_spectrum

* 1 fC on the transistors
alter iprobe acmag = 0
tran 5n 8u 0 5n
wrdata pulse.txt v(out) i(vsense) v(pulse) v(pre_out)
.endc

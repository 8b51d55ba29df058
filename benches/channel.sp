* metsdd channel: 1 fC at 10 pA, shaper peak, peaking time and idle power
.param ileak = 10p
.param t_inject = 4u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(pulse) v(vdda) v(vddd) i(vsense) i(vdda) i(vddd) i(vddi) i(viref)

.control
set wr_singlescale
set wr_vecnames
tran 5n 8u 0 5n
wrdata pulse.txt v(out) i(vsense) v(pulse)
wrdata supply.txt i(vdda) i(vddd) i(vddi) i(viref)
let vdda_v = v(vdda)[0]
let vddd_v = v(vddd)[0]
let vddi_v = @vddi[dc]
echo "t_idle_start = 1e-6" > figures.txt
echo "t_idle_stop = 3.9e-6" >> figures.txt
echo "vdda_v = $&vdda_v" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt
echo "vddi_v = $&vddi_v" >> figures.txt
let iref_source = @iref_core[dc]
echo "iref_source_a = $&iref_source" >> figures.txt
.endc
.end

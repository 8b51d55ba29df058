* metsdd range switch: tsel changed while awake, to 0.5 us at 10 us and back at 50 us, shaper baseline
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(tsel)

.control
set wr_singlescale
set wr_vecnames

* settled output in each range, from operating points
* Each op starts a plot of its own, so every figure is written before the next analysis.
op
let settled_long = v(out)
echo "out_long_v = $&settled_long" > figures.txt
let high = @vddd[dc]
echo "vddd_v = $&high" >> figures.txt
set high_text = "$&high"
alter vtsel dc = $high_text
op
let settled_short = v(out)
echo "out_short_v = $&settled_short" >> figures.txt
alter vtsel dc = 0

* 0 to 1 at 10 us, back to 0 at 50 us; alter takes no $& inside its vector
alter @vtsel[pwl] = [ 0 0 10u 0 10.02u $high_text 50u $high_text 50.02u 0 ]
tran 10n 90u 0 10n
wrdata switch.txt v(out) v(tsel)
.endc
.end

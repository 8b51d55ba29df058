* metsdd I0: DC levels of pre_out at 100, 30 and 10 pA, from which I0 and N*Ut are fitted
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice

.control
* The operating points take abstol=1e-10: with 1e-15 the relative current test in the output divider
* failed for some mismatch samples, and 1e-10 gave the same levels where both converged.
option abstol=1e-10
alter ileak dc = 100e-12
op
let level = v(pre_out)
echo "leak_2_a = 100e-12" > figures.txt
echo "pre_out_2_v = $&level" >> figures.txt
alter ileak dc = 30e-12
op
let level = v(pre_out)
echo "leak_1_a = 30e-12" >> figures.txt
echo "pre_out_1_v = $&level" >> figures.txt
alter ileak dc = 10e-12
op
let level = v(pre_out)
echo "leak_0_a = 10e-12" >> figures.txt
echo "pre_out_0_v = $&level" >> figures.txt
.endc
.end

* decay after 1 fC at 10 pA and the DC levels of pre_out for I0
.param ileak = 10p
.param t_inject = 20u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(pre_out) i(vsense) v(pulse)

.control
set wr_singlescale
set wr_vecnames

* DC levels of pre_out at 100, 30 and 10 pA
* The operating points take abstol=1e-10: with 1e-15 the relative current test in the output divider
* failed for some mismatch samples, and 1e-10 gave the same levels where both converged.
option abstol=1e-10
* Each operating point starts from the one before; from scratch the low-leakage
* ones do not converge, because the input is then nearly floating.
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

* tail after 1 fC
option abstol=1e-15
tran 0.2u 1m 0 2u
wrdata tail.txt v(pre_out) i(vsense) v(pulse)
.endc

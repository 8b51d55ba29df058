* metsdd decay: small-signal tail of pre_out after 1 fC at 10 pA, and I0 from DC levels at 0, 1 and 10 pA
.param ileak = 10p
.param t_inject = 20u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear reltol=1e-4
.save v(xch.pre_out) i(vsense)

.control
set wr_singlescale
set wr_vecnames

* DC levels of pre_out against leakage
alterparam ileak = 0
reset
op
let level = v(xch.pre_out)
echo "pre_out_0_v = $&level" > figures.txt
alterparam ileak = 1e-12
reset
op
let level = v(xch.pre_out)
echo "leak_1_a = 1e-12" >> figures.txt
echo "pre_out_1_v = $&level" >> figures.txt
alterparam ileak = 10e-12
reset
op
let level = v(xch.pre_out)
echo "leak_2_a = 10e-12" >> figures.txt
echo "pre_out_2_v = $&level" >> figures.txt

* tail after 1 fC
tran 0.2u 1m 0 2u
wrdata tail.txt v(xch.pre_out) i(vsense)
let t_inject = 20u
echo "t_inject = $&t_inject" >> figures.txt
.endc
.end

* metsdd vfp servo: step of the replica current, with the overshoot of vfp
.param ileak = 10p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(xch.xcore.vfp) v(xch.ib_mf)

* 10 % more current into the replica bank's node, with a 100 ns edge
Istep 0 xch.ib_mf dc 0 pwl(0 0 10u 0 10.1u 20p)

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 50n
wrdata step.txt v(xch.xcore.vfp) v(xch.ib_mf)
echo "t_step = 10e-6" > figures.txt
.endc
.end

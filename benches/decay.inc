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

.include benches/i0_levels.inc

* tail after 1 fC, and the same record with no injection
* Both transients take their operating point at abstol=1e-10, as the DC levels do, and run their
* steps at 1e-15 from 10 ns on. At 1e-15 throughout, the operating point fell back to a transient one
* for the channel with a wrong replica count; at 1e-12 throughout, pre_out drifted by 0.1 mV over the
* record. The stop stays set until deleted, so each resume needs 'delete all' first. The run with no
* injection starts from the same point, and the fit takes the difference of the two.
let tail_leak = @ileak[dc]
echo "tail_leak_a = $&tail_leak" >> figures.txt
echo "t_stop = 1e-3" >> figures.txt
option abstol=1e-10
stop when time > 10n
tran 0.2u 1m 0 2u
delete all
option abstol=1e-15
resume
wrdata tail.txt v(pre_out) i(vsense) v(pulse)

alter @vpulse[pulse] = [ 0 0 20u 20n 20n 1 2 ]
option abstol=1e-10
stop when time > 10n
tran 0.2u 1m 0 2u
delete all
option abstol=1e-15
resume
wrdata reference.txt v(pre_out)
.endc

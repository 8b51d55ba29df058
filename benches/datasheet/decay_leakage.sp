* metsdd decay against leakage: tail of pre_out after 1 fC, and I0 from DC levels at 10, 30 and 100 pA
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
let leak_a = @ileak[dc]

.include benches/i0_levels.inc

* Below about 5 pA the operating point fails on ngspice's relative current test (at 3 pA, typ, it
* fell back to a transient one), so the tail keeps the sweep's abstol=1e-10 there.
if leak_a < 5e-12
  echo "tail_abstol = 1e-10" >> figures.txt
else
  option abstol=1e-15
  echo "tail_abstol = 1e-15" >> figures.txt
end

* The tail is longer at low leakage, where Mf is slowest.
let t_run = 1m
if leak_a < 5e-12
  let t_run = 3m
end
tran 0.2u $&t_run 0 2u
wrdata tail.txt v(pre_out) i(vsense) v(pulse)
.endc
.end

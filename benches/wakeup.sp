* metsdd wake-up: from the DC power-down state to ready, sequencer in d_cosim, 100 pA
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.param t_start = 9.885u
* The Mf tail after the release is slower at low leakage, so the record is longer there, for the
* settled check at its end.
.param t_run = {t_start + 130u + min(800u, max(0, 2e-15 / ileak - 20u))}
Vt_run t_run 0 {t_run}
Vt_start t_start 0 {t_start}
* i0_force below 1 widens the diode of bias_dist's second ib_mf divider stage (5.4 um over i0_force),
* which lowers ib_mf and I0 as a low mismatch sample would; 1 leaves the channel as drawn. The diode's
* units are devices of the extracted bias_dist whose names only the netlist tells, so the forced run
* is the command bench metsdd.wakeup_forced, which writes one alter line for each unit in place of
* the marked block below.
.param i0_force = 1
Vi0_force i0_force 0 {i0_force}
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/sequencer.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(ready) v(in) v(pre_out)

* The operating point does not evaluate the sequencer, so its outputs would leave the input reset
* open with nothing to return the leakage, and the operating point has no solution. This hold gives
* the reset level that the sequencer shows while rst_n is low, and fades out over the first 0.4 us.
Breset_hold reset 0 i = {(v(reset) - vddd) / 100 * max(0, 1 - time / 0.4u)}

* reset is released by the system at 0.5 us; pd falls at t_start, in the middle of the clock's low
* phase, so that no clock edge coincides with it
Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.52u {vddd})
Rrst_n rst_n_source rst_n 1k
Vpd pd_source 0 pwl(0 {vddd} {t_start} {vddd} {t_start + 20n} 0)
Rpd pd_source pd 1k

.control
set wr_singlescale
set wr_vecnames

* Below a few pA the operating point fails on ngspice's relative current test, because only about
* 16 nA then flows in the output divider. abstol=1e-10 finds it, and gave the same peaks at 10 pA.
* The awake operating point failed the same way at 10 pA at one mismatch sample at slow_hot, so it
* always takes 1e-10; the record's settled tail is checked against it.
let leak_a = @ileak[dc]
option abstol=1e-10
let i0_force = @vi0_force[dc]
* i0_force alter: begin
if i0_force < 1
  echo "wakeup.sp: i0_force below 1 runs only through metsdd.wakeup_forced, which alters the diode's units"
  quit 1
end
* i0_force alter: end

* settled output from a separate operating point of the awake channel
alter rbias_en_drive = 1e12
alter rreset_drive = 1e12
alter rbias_en_force = 1
alter rreset_force = 1
echo "* wake-up" > figures.txt
if i0_force < 1
  .include benches/i0_levels.inc
end
op
let settled = v(out)
let settled_pre_out = v(pre_out)
echo "out_settled_v = $&settled" >> figures.txt
echo "pre_out_settled_v = $&settled_pre_out" >> figures.txt
alter rbias_en_drive = 1k
alter rreset_drive = 1k
alter rbias_en_force = 1e12
alter rreset_force = 1e12
* 10 fA, as the configuration's own tolerance (see signoff/metsdd.toml)
if leak_a >= 3e-12
  option abstol=1e-14
end

* The d_cosim model is not evaluated in the operating point, so the transient starts with reset
* open; the 10 us of power-down before pd falls restore the power-down state.
let t_run = @vt_run[dc]
tran 10n $&t_run 0 20n
wrdata wake.txt v(out) v(ready) v(pre_out)
let t_start = @vt_start[dc]
let vddd_v = @vddd[dc]
echo "t_start = $&t_start" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt
meas tran pd_in_v find v(in) at=9.8u
meas tran pd_pre_out_v find v(pre_out) at=9.8u
.endc
.end

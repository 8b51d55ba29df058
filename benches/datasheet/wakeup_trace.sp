* metsdd wake-up trace: pd, reset, ready and the shaper output from the DC power-down state, 100 pA
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.param t_start = 10u
.param t_run = {t_start + 130u}
Vt_run t_run 0 {t_run}
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/sequencer.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(ready) v(pd) v(reset) v(bias_en) v(pre_out)

* the sequencer's reset level while rst_n is low, which the operating point does not evaluate
Breset_hold reset 0 i = {(v(reset) - vddd) / 100 * max(0, 1 - time / 0.4u)}

Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.52u {vddd})
Rrst_n rst_n_source rst_n 1k
Vpd pd_source 0 pwl(0 {vddd} {t_start} {vddd} {t_start + 20n} 0)
Rpd pd_source pd 1k

.control
set wr_singlescale
set wr_vecnames

* settled output of the awake channel
alter rbias_en_drive = 1e12
alter rreset_drive = 1e12
alter rbias_en_force = 1
alter rreset_force = 1
op
let settled = v(out)
echo "out_settled_v = $&settled" > figures.txt
alter rbias_en_drive = 1k
alter rreset_drive = 1k
alter rbias_en_force = 1e12
alter rreset_force = 1e12

let t_run = @vt_run[dc]
tran 10n $&t_run 0 20n
wrdata wake.txt v(out) v(ready) v(pd) v(reset) v(bias_en) v(pre_out)
let t_start = 10u
let vddd_v = @vddd[dc]
echo "t_start = $&t_start" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt
.endc
.end

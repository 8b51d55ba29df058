* metsdd start-up: supplies ramp from zero to ready, sequencer in d_cosim, 100 pA
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.param iref_value = 2u
.param iref_start = 0
.param t_ramp = 2u
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/sequencer.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(ready)

* Supplies and the reference ramp up together over 2 us. The operating point takes the dc values,
* the transient starts from zero. The system releases rst_n at 3 us and holds pd low throughout.
Vdda vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
Vddi vddi 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vrst_n rst_n_source 0 pwl(0 0 3u 0 3.02u {vddd})
Rrst_n rst_n_source rst_n 1k
Vpd pd 0 0

.control
set wr_singlescale
set wr_vecnames

* settled output from a separate operating point of the awake channel at full supply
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

tran 10n 140u 0 20n
wrdata wake.txt v(out) v(ready)
let vddd_v = @vddd[dc]
echo "t_start = 0" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt
.endc
.end

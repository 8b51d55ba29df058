* metsdd start-up: supplies ramp from zero to ready, sequencer in d_cosim, 100 pA
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.param iref_value = 2u
.param iref_start = 0
.param t_ramp = 2u
* skew delays vddi (positive) or vdda (negative) against vddd and the other analog supply
.param skew = 0
.param t_vdda = {max(0, -skew)}
.param t_vddi = {max(0, skew)}
.param t_later = {max(t_vdda, t_vddi)}
Vskew skew 0 {skew}
Vt_later t_later 0 {t_later}
Vt_run t_run 0 {t_later + 140u}
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/sequencer.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(ready) v(pre_out) i(vdda) i(vddi)
.include benches/junctions_save.inc

* The anode's own junction stops the input near vss while nothing returns the leakage; an ideal
* source alone drove it to -8 V with the input stage unpowered.
Danode 0 in anode_junction
.model anode_junction d(is=1e-14)

* Supplies and the reference ramp up over 2 us, vddd at once and each analog supply after its own
* delay. A supply that is still down is held at 0 V by its source, which shows any current that the
* other domain pushes into it. The operating point takes the dc values, the transient starts from
* zero. The system releases rst_n at 3 us and holds pd low throughout.
Vdda vdda 0 dc {vdd} pwl(0 0 {t_vdda + 1p} 0 {t_vdda + 1p + t_ramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
Vddi vddi 0 dc {vdd} pwl(0 0 {t_vddi + 1p} 0 {t_vddi + 1p + t_ramp} {vdd})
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
let settled_pre_out = v(pre_out)
echo "out_settled_v = $&settled" > figures.txt
echo "pre_out_settled_v = $&settled_pre_out" >> figures.txt
alter rbias_en_drive = 1k
alter rreset_drive = 1k
alter rbias_en_force = 1e12
alter rreset_force = 1e12

let t_run = @vt_run[dc]
tran 10n $&t_run 0 20n
wrdata wake.txt v(out) v(ready) v(pre_out)
let t_later = @vt_later[dc]
let vddd_v = @vddd[dc]
echo "t_start = $&t_later" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt

* With a skew, the current pushed into the source of the supply that is still down (largest sample,
* positive into the source) and the current drawn from the one that is up over the last 2 us before
* the other comes
let skew_s = @vskew[dc]
let into_late = 0
let idle_early = 0
if skew_s > 0
  let window_start = t_later - 2u
  meas tran into_max max i(vddi) from=0 to=$&t_later
  meas tran idle_avg avg i(vdda) from=$&window_start to=$&t_later
  let into_late = into_max
  let idle_early = -idle_avg
end
if skew_s < 0
  let window_start = t_later - 2u
  meas tran into_max max i(vdda) from=0 to=$&t_later
  meas tran idle_avg avg i(vddi) from=$&window_start to=$&t_later
  let into_late = into_max
  let idle_early = -idle_avg
end
echo "into_late_a = $&into_late" >> figures.txt
echo "idle_early_a = $&idle_early" >> figures.txt
.include benches/junctions.inc
.endc
.end

* metsdd INL: shaper peaks for 0.2 to 1.8 fC delivered, against the best straight line
.param ileak = 10p
.param t_inject = 1u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear reltol=1e-4
.save v(out) v(pulse) i(vsense)

.control
set wr_singlescale
set wr_vecnames
let t_inject = 1u
echo "points = 9" > figures.txt

* calibrate the injection capacitor at this corner, so each point delivers its nominal charge
tran 5n 1.2u 0 5n
let charge_cal = integ(i(vsense))
let farad = charge_cal[length(charge_cal) - 1] / -0.096
echo "injection_ff = $&farad" >> figures.txt

let index = 0
while index < 9
  let target = (0.2 + 0.2 * index) * 1e-15
  let amplitude = target / farad
  alterparam vinj = $&amplitude
  reset
  tran 5n 4u 0 5n
  set point = "$&index"
  wrdata pulse_{$point}.txt v(out) i(vsense) v(pulse)
  echo "t_inject_{$point} = $&t_inject" >> figures.txt
  let index = index + 1
end
.endc
.end

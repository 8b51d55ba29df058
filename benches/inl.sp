* metsdd INL: shaper peaks for 0.2 to 1.8 fC delivered, against the best straight line
.param ileak = 10p
.param t_inject = 1u
.param vinj = 0.096
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/static_controls.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save v(out) v(pulse) i(vsense)

.control
set wr_singlescale
set wr_vecnames
echo "points = 9" > figures.txt

* Below a few pA the operating point fails on ngspice's relative current test, because only about
* 16 nA then flows in the output divider. abstol=1e-10 finds it, and gave the same peaks at 10 pA.
* A reset restores the deck's options, so it is set again after each.
let leak_a = @ileak[dc]
if leak_a < 3e-12
  option abstol=1e-10
end

* calibrate the injection capacitor at this corner, so each point delivers its nominal charge
tran 5n 1.2u 0 5n
let charge_cal = integ(i(vsense))
let swing = v(pulse)
let farad = charge_cal[length(charge_cal) - 1] / swing[length(swing) - 1]
echo "injection_ff = $&farad" >> figures.txt
set farad_text = "$&farad"

foreach point 0 1 2 3 4 5 6 7 8
  let amplitude = (0.2 + 0.2 * $point) * 1e-15 / $farad_text
  alterparam vinj = $&amplitude
  reset
  if leak_a < 3e-12
    option abstol=1e-10
  end
  tran 5n 4u 0 5n
  wrdata pulse_{$point}.txt v(out) i(vsense) v(pulse)
end
.endc
.end

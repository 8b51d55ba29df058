* metsdd level shifter in power-down: one drawn shifter in each input state, current out of its vss pin
* In power-down the sequencer holds bias_en low and reset high, and tsel may sit either way, so a
* shifter idles with its input at 0 or at vddd. Each instance has its own ground sense, which carries
* every current that the shifter draws from vddd and vdda.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhigh high 0 {vddd}

xlow  0    y_low  yb_low  vddd vdda vss_low  level_shift
xhigh high y_high yb_high vddd vdda vss_high level_shift
Vsense_low vss_low 0 0
Vsense_high vss_high 0 0
* the gates that each output drives in the channel, about 200 fF
Cy_low y_low 0 200f
Cyb_low yb_low 0 200f
Cy_high y_high 0 200f
Cyb_high yb_high 0 200f

.control
* A failed operating point falls back to a transient one without an error, so the current is taken
* from the end of a transient that starts from the operating point.
tran 10n 20u
let idd_low = i(vsense_low)
let idd_high = i(vsense_high)
meas tran idd_low_a avg idd_low from=15u to=20u
meas tran idd_high_a avg idd_high from=15u to=20u
let idd_low_ua = idd_low_a * 1e6
let idd_high_ua = idd_high_a * 1e6
print idd_low_ua idd_high_ua
let idd_ua = idd_low_ua
if idd_high_ua > idd_low_ua
  let idd_ua = idd_high_ua
end
print idd_ua
.endc
.end

* steady supplies
.param iref_value = 2u
.param iref_start = 1
.param t_ramp = 1n
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* The input stage's own supply is at the analog supply's voltage in every run.
Vddi vddi 0 {vdd}

* metsdd power-down: currents into the channel's vdda, vddd and iref pins with the clock running
* The sequencer runs in d_cosim here and draws nothing, so the sum is the analog part alone.
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/sequencer.inc
.include circuits/metsdd_channel.spice
.option method=gear
.save i(vdda) i(vddd) i(viref)

* the sequencer's reset level while rst_n is low, which the operating point does not evaluate
Breset_hold reset 0 i = {(v(reset) - vddd) / 100 * max(0, 1 - time / 0.4u)}

Vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.52u {vddd})
Rrst_n rst_n_source rst_n 1k
Vpd pd 0 {vddd}

.control
tran 10n 20u 0 20n
* vdda also feeds the bench's 2 uA reference branch and the mirror output into iref
meas tran vdda_total_a avg i(vdda) from=10u to=20u
meas tran vddd_total_a avg i(vddd) from=10u to=20u
meas tran iref_pin_a avg i(viref) from=10u to=20u
let vdda_pin = -vdda_total_a - @iref_core[dc] - iref_pin_a
let vddd_pin = -vddd_total_a
let iref_pin = iref_pin_a
let total = vdda_pin + vddd_pin + iref_pin
let idd_vdda_ua = vdda_pin * 1e6
let idd_vddd_ua = vddd_pin * 1e6
let idd_iref_ua = iref_pin * 1e6
let idd_analog_ua = total * 1e6
print idd_vdda_ua idd_vddd_ua idd_iref_ua idd_analog_ua
.endc
.end

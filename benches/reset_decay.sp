* metsdd decay on reset_sw alone: the rest of the channel as plain SPICE around the drawn reset switch
.include circuits/level_shift.spice
.include circuits/bias_dist.spice
.include circuits/csa_core.spice
.include circuits/shaper.spice
.include circuits/supply_mon.spice
.include benches/decay.inc
.end

* metsdd decay on csa_core alone: the rest of the channel as plain SPICE around the drawn core
.include circuits/level_shift.spice
.include circuits/bias_dist.spice
.include circuits/reset_sw.spice
.include circuits/shaper.spice
.include circuits/supply_mon.spice
.include benches/decay.inc
.end

* metsdd shaper loop gain on the shaper alone: the rest of the channel as plain SPICE around the drawn shaper
.include circuits/level_shift.spice
.include circuits/bias_dist.spice
.include circuits/csa_core.spice
.include circuits/reset_sw.spice
.include circuits/supply_mon.spice
.include benches/stab_shaper.inc
.end

* metsdd shaper amplifier loop gain, awake and in input reset, probed between out and out_fb
.include benches/stab_shaper.inc
.end

* channel with both amplifier loops closed by node name
xch in out out pre_out pre_out iref bias_en reset tsel supply_ok vddi vdda vddd 0 metsdd_channel

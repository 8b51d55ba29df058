* metsdd channel top level
* Both amplifier loops leave the macro at a port pair (pre_out and pre_fb, out and out_fb), which
* the level above joins; the stability testbenches put their probe between them.
.subckt metsdd_channel in out out_fb pre_out pre_fb iref bias_en reset tsel supply_ok vddi vdda vddd vss

* control level shifters
* The reset shifter runs on vddi, so that the reset line, which touches the input, is quiet when awake.
* bias_en has a shifter in each domain, so that each domain's power-down clamps hold while the other
* supply is still down.
xshift_bias   bias_en en   en_b   vddd vdda vss level_shift
xshift_bias_i bias_en en_i en_i_b vddd vddi vss level_shift
xshift_reset  reset   rst  rst_b  vddd vddi vss level_shift
xshift_tsel   tsel    sel  sel_b  vddd vdda vss level_shift

* supply monitor
* supply_ok tells the sequencer that vdda and vddi are both up; until then the sequencer holds the
* channel in power-down, whatever order the supplies come in.
xsupply supply_ok vddi vdda vddd vss supply_mon

* bias
xbias iref ib_core ib_mf ib_ota vref_sh en en_b vdda vss bias_dist

* signal path
xcore   in pre_out pre_fb ib_core ib_mf en en_b en_i en_i_b rst vddi vdda vss csa_core
xreset  in pre_fb rst rst_b vddi vss reset_sw
xshaper pre_out out out_fb ib_ota vref_sh en en_b sel sel_b vddi vdda vss shaper

* wiring between the blocks, estimated until the macro is drawn: the blocks' own wiring comes with
* their extracted layouts
Cw_pre_out pre_out vss 10f $ about 100 um from csa_core to the shaper
Cw_ib_ota ib_ota vss 10f $ about 100 um from bias_dist to the shaper
Cw_vref_sh vref_sh vss 10f $ about 100 um from bias_dist to the shaper
Cw_out out vss 10f $ about 100 um from the shaper to the output pin
Cw_sel sel vss 10f $ about 100 um from the level shifter to the shaper
Cw_sel_b sel_b vss 10f $ beside sel

.ends metsdd_channel

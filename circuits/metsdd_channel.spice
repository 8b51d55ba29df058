* metsdd channel top level
* Both amplifier loops leave the macro at a port pair (pre_out and pre_fb, out and out_fb), which
* the level above joins; the stability testbenches put their probe between them.
.subckt metsdd_channel in out out_fb pre_out pre_fb iref bias_en reset tsel vddi vdda vddd vss

* control level shifters
* The reset shifter runs on vddi, so that the reset line, which touches the input, is quiet when awake.
xshift_bias  bias_en en  en_b  vddd vdda vss level_shift
xshift_reset reset   rst rst_b vddd vddi vss level_shift
xshift_tsel  tsel    sel sel_b vddd vdda vss level_shift

* bias
xbias iref ib_core ib_mf ib_ota vref_sh en en_b vdda vss bias_dist

* signal path
xcore   in pre_out pre_fb ib_core ib_mf en en_b rst vddi vdda vss csa_core
xreset  in pre_fb rst rst_b vddi vss reset_sw
xshaper pre_out out out_fb ib_ota vref_sh en en_b sel sel_b vdda vss shaper

.ends metsdd_channel

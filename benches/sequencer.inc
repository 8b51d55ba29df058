* wake-up sequencer in d_cosim, its clock and its bridges at 1.2 V logic levels
.model sequencer_rtl d_cosim simulation="$ROOT/build/cosim/metsdd_seq_cosim.so"
.model to_logic adc_bridge in_low={0.3 * vddd} in_high={0.7 * vddd} rise_delay=100p fall_delay=100p
.model to_level dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n input_load=1f

* 2 MHz clock with 20 ns edges
Vclock clock_source 0 pulse(0 {vddd} 0 20n 20n 230n 500n)
Rclock clock_source clock 1k
Cclock clock 0 5f

aseq_in [clock rst_n pd supply_ok] [clock_d rst_n_d pd_d supply_ok_d] to_logic
aseq [clock_d rst_n_d pd_d supply_ok_d] [bias_en_d reset_d ready_d] sequencer_rtl
aseq_out [bias_en_d reset_d ready_d] [bias_en_drive reset_drive ready] to_level

* outputs through a gate's resistance to the channel's control pins
Rbias_en_drive bias_en_drive bias_en 1k
Rreset_drive reset_drive reset 1k
Cready ready 0 5f

* awake forcing for the reference operating point; 1 Tohm (open) in every transient
Vbias_en_force bias_en_force 0 {vddd}
Rbias_en_force bias_en_force bias_en 1e12
Vreset_force reset_force 0 0
Rreset_force reset_force reset 1e12

.include benches/range_select.inc

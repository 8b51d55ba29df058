* static control levels at 1.2 V logic, through a gate's output resistance
.param bias_level = {vddd}
.param reset_level = 0
Vbias_en bias_en_source 0 {bias_level}
Rbias_en bias_en_source bias_en 1k
Vreset reset_source 0 {reset_level}
Rreset reset_source reset 1k
.include benches/range_select.inc

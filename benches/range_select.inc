* peaking range select at 1.2 V logic (0 = 1 us, 1 = 0.5 us), through a gate's output resistance
* The level is static; the flat PWL lets a bench change the range while awake.
.param tsel = 0
Vtsel tsel_source 0 dc {tsel * vddd} pwl(0 {tsel * vddd} 1 {tsel * vddd})
Rtsel tsel_source tsel 1k

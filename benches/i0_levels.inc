* DC levels of pre_out at 10, 30 and 100 pA, for I0: control commands, included inside .control
* The operating points take abstol=1e-10 and come from one sweep, each point starting from the one
* before: with 1e-15, or with separate operating points, some mismatch samples fell back to a
* transient operating point. Where both converged the levels agreed within 0.2 mV.
option abstol=1e-10
dc ileak 10e-12 100e-12 5e-12
let level_0 = v(pre_out)[0]
let level_1 = v(pre_out)[4]
let level_2 = v(pre_out)[18]
let points = length(v(pre_out))
echo "sweep_points = $&points" >> figures.txt
echo "leak_0_a = 10e-12" >> figures.txt
echo "pre_out_0_v = $&level_0" >> figures.txt
echo "leak_1_a = 30e-12" >> figures.txt
echo "pre_out_1_v = $&level_1" >> figures.txt
echo "leak_2_a = 100e-12" >> figures.txt
echo "pre_out_2_v = $&level_2" >> figures.txt

* metsdd power-down: currents into vdda, vddd and iref, entered from the awake state by the routed sequencer
.param ileak = 100p
.param t_inject = 1
.param vinj = 0
.include benches/supplies.inc
.include benches/fixture.inc
.include benches/channel_closed.inc
.include benches/range_select.inc
.include circuits/metsdd_channel.spice
* The standard cells stopped on 'timestep too small' at the default reltol.
.option method=gear reltol=1e-4
.save i(vdda) i(vddd) i(vddi) i(viref) v(pd) v(bias_en) v(reset) v(ready) v(clock)

* routed sequencer on the kit's standard cells, from OpenROAD's write_cdl, ports in alphabetical order
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/seq/metsdd_seq.spice
xseq bias_en clock pd ready reset rst_n supply_ok vddd 0 metsdd_seq
Cready ready 0 5f

* 2 MHz clock with 2.5 ns edges, the slowest that the clk pin accepts, rising at every multiple of
* 500 ns. The clock gate's latch and AND gate draw crowbar current on every edge through power-down,
* and that charge grows with the edge time.
Vclock clock_source 0 pulse(0 {vddd} 0 2.5n 2.5n 247.5n 500n)
Rclock clock_source clock 1k
Cclock clock 0 5f

* rst_n is released with pd low. bias_en rises on the third edge after it (1.5 us) and reset falls
* eleven edges later (7.0 us). pd rises one cycle after that, the sequence ends in OFF at 9.5 us, and
* the gate's latch closes while the clock is low, so no gated edge follows 9.5 us.
.param t_rst_n = 0.3u
.param t_pd = 7.6u
Vrst_n rst_n_source 0 pwl(0 0 {t_rst_n} 0 {t_rst_n + 20n} {vddd})
Rrst_n rst_n_source rst_n 1k
Vpd pd_source 0 pwl(0 0 {t_pd} 0 {t_pd + 20n} {vddd})
Rpd pd_source pd 1k
Vt_pd t_pd 0 {t_pd}

.control
set wr_singlescale
set wr_vecnames

* Two windows of two whole periods each, from the middle of a high phase. They start 11.6 us after
* the gate stops, because the analog nodes take that long to reach their power-down levels (pre_out
* and the input rise to vddi), and the current that charges them falls with a time constant near 2 us
* at fast_hot.
let window_start = 21.1u
let window = 1u
let t_stop = window_start + 2 * window + 50n
* The standard cells need a 1 ns maximum step. With 20 ns, flip-flops changed state with their clock
* steady, a different one in each of two runs.
tran 1n $&t_stop 0 1n
wrdata currents.txt i(vdda) i(vddd) i(vddi) i(viref) v(pd) v(bias_en) v(reset) v(ready) v(clock)

let vddd_v = @vddd[dc]
let iref_source_a = @iref_core[dc]
echo "window_start = $&window_start" > figures.txt
echo "window = $&window" >> figures.txt
let t_pd = @vt_pd[dc]
echo "t_pd = $&t_pd" >> figures.txt
echo "vddd_v = $&vddd_v" >> figures.txt
echo "iref_source_a = $&iref_source_a" >> figures.txt

.endc
.end

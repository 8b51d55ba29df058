* csa_core: charge-sensitive preamplifier core with self-adaptive Mf feedback

.subckt csa_core in pre_out pre_fb ib_core ib_mf en en_b en_i en_i_b reset vddi vdda vss

* input device
* 110/0.6 gives about 200 fF of gate capacitance, matched to the anode for flicker noise. Its source and
* well are on vddi, the input stage's own supply, because the loop holds its source-gate voltage and
* anything on its source reaches pre_out multiplied by the input capacitance over Cf.
XM1 fold in vddi vddi sg13_hv_pmos w=110u l=0.6u ng=10

* folding sink, 28 times the reference, long channel for low flicker noise
XMsink fold sink_gate vss vss sg13_hv_nmos w=112u l=4u ng=14
* cascode sized for a folding-node pole well above the reset-state crossover
XMcasn high_z casn_gate fold vss sg13_hv_nmos w=20u l=0.6u ng=2

* cascoded load
* 30 uA from the 10/2 pin diode, same length so the ratio holds
XMload load_mid load_gate vdda vdda sg13_hv_pmos w=30u l=2u ng=6
* wide enough to leave the load 0.5 V at 30 uA
XMcasp high_z casp_gate load_mid vdda sg13_hv_pmos w=20u l=1u ng=2

* output follower
* body tied to the source to save the body-effect headroom at pre_out
XMfol fol_drain high_z pre_out pre_out sg13_hv_pmos w=20u l=0.5u ng=2
* The switch opens the follower in power-down. With vdda down and vddi up, high_z sits near vss and
* the follower would otherwise pull pre_out and the input low, which turns M1 on into the folding node.
XMfolsw fol_drain en_i vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ about 360 ohm at typ, 9 mV at 25 uA on the drain side
* pre_out is a diffusion in wells on vddi (the reset switch), so the follower's source and its gate
* line sit on vddi too, and no vdda well ever holds pre_out.
XMfolsrc pre_out fol_gate vddi vddi sg13_hv_pmos w=25u l=2u ng=5 $ 25 uA, five times its diode
XMfolref fol_gate fol_gate vddi vddi sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA diode, same length as the source
XMfolfeed fol_gate sink_raw vss vss sg13_hv_nmos w=2u l=4u $ half the 4/4 sink reference, 5 uA

* compensation
* 1.5 pF sets the awake crossover near 4 MHz, for a 10-90 % rise below 100 ns
XCcomp high_z vss cap_cmim w=31.5u l=31.5u
* Extra 13 pF is switched in while reset is high, because the loop is then
* about 30 times stronger and would cross over near the pole of the reset
* switch (20 kohm with the 430 fF input, 18 MHz).
* The switch is wide enough that its resistance stays below 1/gm of M1.
XMcompn high_z reset comp_sw vss sg13_hv_nmos w=10u l=0.45u ng=2
XMcompp high_z reset_b comp_sw vdda sg13_hv_pmos w=20u l=0.4u ng=4
* MOS capacitor in inversion, short fingers to keep its channel resistance low
XCreset vss comp_sw vss vss sg13_hv_nmos w=560u l=5u ng=56

* feedback capacitor
* 3.06 um square gives 14.05 fF of area and 0.49 fF of edge. The remaining
* 0.43 fF is the stray coupling seen in the closed-loop transimpedance at 100 kHz.
XCf in pre_fb cap_cmim w=3.06u l=3.06u

* DC feedback
* 0.3 um wide rather than 0.15 um to keep sigma(ln I0) near 0.2 at -20 C
* Mf, its replica bank and est are in a well on vddi, because their diffusions are the input, the
* divider and vrep, which MN1 holds near vddi.
XMf in vfp tap vddi sg13_hv_pmos w=0.3u l=2u

* output divider, N = 5
* Five equal 250 kohm units, four of them in Rd1, so the ratio holds over corners.
* N = 4 left INL at 100 pA at 0.72 % at slow_cold; N above 5 runs out of follower headroom.
XRd1a pre_fb div_a vss rhigh w=0.5u l=84.6u
XRd1b div_a div_b vss rhigh w=0.5u l=84.6u
XRd1c div_b div_c vss rhigh w=0.5u l=84.6u
XRd1d div_c tap vss rhigh w=0.5u l=84.6u
XRd2 tap vrep vss rhigh w=0.5u l=84.6u

* input replica
* 18/0.6 at 40 uA: same length and current density as M1, 10.8 um2 of gate for matching, on vddi
* like M1 so that vrep follows the input.
* The sink width is a sizing at typ, where in and vrep agree within 0.1 mV at 10 pA. MN1 is a diode
* near 0.9 V while M1 sees 2.5 to 3.2 V, so in - vrep runs from -2.4 to +2.2 mV over the corners and
* crossings (margins bench), which moves I0 by about 0.9 to 1.1 times.
XMN1 vrep vrep vddi vddi sg13_hv_pmos w=18u l=0.6u ng=2
XMN1sink vrep rep_gate vss vss sg13_hv_nmos w=15.03u l=4u ng=2

* Mf replica bank
* 32 copies of Mf carry ib_mf, so I0 = 0.3 nA / 32, about 9.4 pA
XMNF1 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF2 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF3 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF4 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF5 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF6 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF7 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF8 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF9 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF10 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF11 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF12 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF13 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF14 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF15 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF16 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF17 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF18 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF19 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF20 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF21 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF22 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF23 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF24 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF25 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF26 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF27 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF28 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF29 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF30 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF31 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u
XMNF32 ib_mf vfp vrep vddi sg13_hv_pmos w=0.3u l=2u

* vfp servo
* The follower drives vfp at low impedance and turns MNF hard on after power-down.
* Body at the source, and 0.35 V across Rshift, keep ib_mf above 0.5 V at the slow corner.
* Small follower, because its gate capacitance sets the settling time of ib_mf.
XMservo servo_drain ib_mf servo_src servo_src sg13_hv_pmos w=2u l=0.5u
* 4 uA pull-up, 2 uA through Rshift (175 kohm) and 2 uA left for the follower
XMservosrc servo_src ib_core vdda vdda sg13_hv_pmos w=4u l=2u
XRshift servo_src vfp vss rhigh w=0.5u l=59u $ 175 kohm, 0.35 V at 2 uA
XMshift vfp rep_gate vss vss sg13_hv_nmos w=0.8u l=4u $ 2 uA through Rshift
* 5 uA limit on the follower, so vfp falls slowly after power-down
XMservolim servo_drain rep_gate vss vss sg13_hv_nmos w=2u l=4u

* vfp floor for start-up
* ib_mf can only fall at 0.3 nA over its own capacitance, so it must never
* overshoot. The floor keeps vfp above est, which is the gate voltage of the
* whole replica width at 200 nA, about 0.24 V below the operating vfp. MNF then
* charges ib_mf with at most about 1000 times ib_mf and the follower keeps up.
* 9.6/2 is the width of the whole bank at Mf's length, 0.3/15 sinks about 200 nA
XMest est est vrep vddi sg13_hv_pmos w=9.6u l=2u
XMestsink est rep_gate vss vss sg13_hv_nmos w=0.3u l=15u
* 6 uA pair, more than the 3 uA the follower can pull down
XMfloortail floor_tail ib_core vdda vdda sg13_hv_pmos w=6u l=2u
XMfloorref floor_drain est floor_tail floor_tail sg13_hv_pmos w=4u l=1u
* est is on vddi, so with vddi down it turns the reference side fully on against the power-down
* pull-up of floor_tail; the switch opens that path in power-down.
XMfloorsw floor_drain en vss vss sg13_hv_nmos w=1u l=0.45u $ minimum switch; its drop sits in the reference side's drain, outside the pair's balance
XMfloorin servo_src vfp floor_tail floor_tail sg13_hv_pmos w=4u l=1u

* bias input and references
* 10/2 diode puts the pin about 1 V below vdda at 10 uA
XMbias ib_core ib_core vdda vdda sg13_hv_pmos w=10u l=2u ng=2
* 10 uA into the sink reference, same length as the sink
XMsinkref sink_raw ib_core vdda vdda sg13_hv_pmos w=10u l=2u ng=2
XMsinkdio sink_raw sink_raw vss vss sg13_hv_nmos w=4u l=4u $ 4/4 against the 112/4 sink sets the ratio of 28
* Separate 5 uA line for the replica and the servo, at the density of the sink
* line, so that vrep settles before vfp falls and is not slowed by the sink filter.
XMrepref rep_gate ib_core vdda vdda sg13_hv_pmos w=5u l=2u
XMrepdio rep_gate rep_gate vss vss sg13_hv_nmos w=2u l=4u $ against the 15.03/4 sink of MN1, about 40 uA
XMcasnref casn_raw ib_core vdda vdda sg13_hv_pmos w=5u l=2u $ 5 uA, half the pin current
* weak diode sets the folding node near 0.5 V
XMcasndio casn_raw casn_raw vss vss sg13_hv_nmos w=0.5u l=3u
* 5 uA, half the sink reference
XMcaspref casp_gate sink_raw vss vss sg13_hv_nmos w=2u l=4u
* weak diode leaves about 0.5 V across the load
XMcaspdio casp_gate casp_gate vdda vdda sg13_hv_pmos w=1u l=3u

* gate-line filters
* Narrow long PMOS in triode as the resistors: about 54 Mohm with 8 pF on the
* sink line (360 Hz) and 34 Mohm with 1.7 pF on the load line (3 kHz). They are
* bypassed while reset is high so the lines settle within the wake-up time.
* Their gates sit on the rail because a weakly biased gate let leakage pull the
* filtered line away from its diode at the slow corner.
XMsinkfilt sink_gate vss sink_raw sink_raw sg13_hv_pmos w=0.15u l=200u
XCsinkfilt vss sink_gate vss vss sg13_hv_nmos w=200u l=10u ng=20 $ 8 pF
XMsinkbyp sink_raw reset sink_gate vss sg13_hv_nmos w=1u l=0.45u $ settles 8 pF within T_BIAS
* The small cascode diode is noisy enough to matter through M1's output
* conductance, so its line is filtered as well (16 Mohm, 1.7 pF, 6 kHz).
XMcasnfilt casn_gate vss casn_raw casn_raw sg13_hv_pmos w=0.15u l=100u
XCcasnfilt vss casn_gate vss vss sg13_hv_nmos w=20u l=20u ng=2 $ 1.7 pF
XMcasnbyp casn_raw reset casn_gate vss sg13_hv_nmos w=1u l=0.45u $ as for the sink line
XMloadfilt load_gate vss ib_core vdda sg13_hv_pmos w=0.15u l=300u
XCloadfilt vdda load_gate vdda vdda sg13_hv_pmos w=40u l=10u ng=4 $ 1.7 pF
XMloadbyp ib_core reset_b load_gate vdda sg13_hv_pmos w=1u l=0.4u $ as for the sink line

* reset inverter, minimum size
XMinvp reset_b reset vdda vdda sg13_hv_pmos w=1u l=0.4u
XMinvn reset_b reset vss vss sg13_hv_nmos w=0.5u l=0.45u

* power-down clamps, small because they only hold DC levels
XMpdbias ib_core en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMpdload load_gate en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMpdcasp casp_gate en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMpdmid load_mid en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMpdhigh high_z en vdda vdda sg13_hv_pmos w=1u l=0.4u
* Nets with a diffusion in a vddi well are held at vddi, never vdda, and every clamp of the vddi
* domain takes en_i or en_i_b from the shifter on vddi, so that the clamps of each domain work with
* the other domain's supply still down.
XMpdout pre_out en_i vddi vddi sg13_hv_pmos w=1u l=0.4u
XMpdrep vrep en_i vddi vddi sg13_hv_pmos w=1u l=0.4u
XMpdfolg fol_gate en_i vddi vddi sg13_hv_pmos w=1u l=0.4u $ holds the follower's gate line off, a DC level only
XMpdvfp vfp en vdda vdda sg13_hv_pmos w=0.3u l=1u
XMpdest est en_i vddi vddi sg13_hv_pmos w=1u l=0.4u
XMpdfloor floor_tail en vdda vdda sg13_hv_pmos w=1u l=0.4u
XMpdsink sink_raw en_b vss vss sg13_hv_nmos w=1u l=0.45u
XMpdrepg rep_gate en_b vss vss sg13_hv_nmos w=1u l=0.45u
XMpdsinkf sink_gate en_b vss vss sg13_hv_nmos w=1u l=0.45u
XMpdcasn casn_gate en_b vss vss sg13_hv_nmos w=1u l=0.45u
XMpdcasnr casn_raw en_b vss vss sg13_hv_nmos w=1u l=0.45u
* fold is M1's drain on vddi and the cascode's source on the vdda side, so either domain clamps it
XMpdfold fold en_i_b vss vss sg13_hv_nmos w=1u l=0.45u
XMpdfolda fold en_b vss vss sg13_hv_nmos w=1u l=0.45u $ same as XMpdfold, for the vdda side
* long channel keeps its leakage well below ib_mf when awake
* This clamp stays on en_b. With vdda down vfp sits low and the whole replica bank conducts, so a clamp
* driven from vddi drew 50 uA from vddi; unclamped, ib_mf rises to vddi and draws nothing.
XMpdmf ib_mf en_b vss vss sg13_hv_nmos w=0.3u l=2u

.ends csa_core

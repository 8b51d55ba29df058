* shaper: CR-RC shaper on a two-stage Miller OTA

.subckt shaper pre_out out out_fb ib_ota vref_sh en en_b sel sel_b vddi vdda vss

* input and feedback networks
* Every resistor here is a chain of one unit, 1 um by 18.83 um (28.0 kohm at typ), and every capacitor
* one MIM unit, 15.96 um square (0.385 pF), so that the gain rests on C1/C2 = 13/6 and the pole-zero
* cancellation R2s C2 = R1s C1 on R2s/R1s = 13/6, both ratios of whole units.
XR1s_1 pre_out r1s_1 vss rhigh w=1u l=18.83u b=0 $ R1s = 6 units, 168k: R1s*C1 = 0.84 us, the OTA loop adds the rest of the 1 us peaking time
XR1s_2 r1s_1 r1s_2 vss rhigh w=1u l=18.83u b=0 $ unit of R1s, as the first
XR1s_3 r1s_2 r1s_3 vss rhigh w=1u l=18.83u b=0 $ unit of R1s, as the first
XR1s_4 r1s_3 r1s_4 vss rhigh w=1u l=18.83u b=0 $ unit of R1s, as the first
XR1s_5 r1s_4 r1s_5 vss rhigh w=1u l=18.83u b=0 $ unit of R1s, as the first
XR1s_6 r1s_5 series vss rhigh w=1u l=18.83u b=0 $ unit of R1s, as the first
XC1_1 series summing cap_cmim w=15.96u l=15.96u $ C1 = 13 units, 5.0 pF, large for low R1s noise
XC1_2 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_3 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_4 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_5 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_6 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_7 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_8 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_9 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_10 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_11 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_12 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XC1_13 series summing cap_cmim w=15.96u l=15.96u $ unit of C1, as the first
XR2s_1 out_fb r2s_1 vss rhigh w=1u l=18.83u b=0 $ R2s = 13 units, 364k, for R2s*C2 = R1s*C1
XR2s_2 r2s_1 r2s_2 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_3 r2s_2 r2s_3 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_4 r2s_3 r2s_4 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_5 r2s_4 r2s_5 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_6 r2s_5 r2s_6 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_7 r2s_6 r2s_7 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_8 r2s_7 r2s_8 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_9 r2s_8 r2s_9 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_10 r2s_9 r2s_10 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_11 r2s_10 r2s_11 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_12 r2s_11 r2s_12 vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XR2s_13 r2s_12 summing vss rhigh w=1u l=18.83u b=0 $ unit of R2s, as the first
XC2_1 out_fb summing cap_cmim w=15.96u l=15.96u $ C2 = 6 units, 2.31 pF: C1/C2 = 2.17 puts the channel gain near 50 mV/fC at typ
XC2_2 out_fb summing cap_cmim w=15.96u l=15.96u $ unit of C2, as the first
XC2_3 out_fb summing cap_cmim w=15.96u l=15.96u $ unit of C2, as the first
XC2_4 out_fb summing cap_cmim w=15.96u l=15.96u $ unit of C2, as the first
XC2_5 out_fb summing cap_cmim w=15.96u l=15.96u $ unit of C2, as the first
XC2_6 out_fb summing cap_cmim w=15.96u l=15.96u $ unit of C2, as the first

* short range
* sel parallels each resistor with a second one for 0.5 us peaking. The input switch is a PMOS because
* pre_out sits at 2.0 to 2.9 V, the feedback switch an NMOS at the summing node, where the level is vref_sh
* and nearly constant, so its resistance does not follow the signal.
XR1f_1 pre_out_fast r1f_1 vss rhigh w=1u l=18.83u b=0 $ R1f = 4 units, 112k, with the switch for 0.5 us at typ
XR1f_2 r1f_1 r1f_2 vss rhigh w=1u l=18.83u b=0 $ unit of R1f, as the first
XR1f_3 r1f_2 r1f_3 vss rhigh w=1u l=18.83u b=0 $ unit of R1f, as the first
XR1f_4 r1f_3 series vss rhigh w=1u l=18.83u b=0 $ unit of R1f, as the first
* The input switch's well is on vddi, not vdda, because pre_out is driven from vddi alone and would
* forward-bias a vdda well while vdda is still low. A well on pre_out itself was forward-biased by
* 0.57 V at the wake-up, when pre_out falls by a volt while the switch is off.
XMsel1 pre_out sel_b pre_out_fast vddi sg13_hv_pmos w=4u l=0.45u ng=1 $ about 2 kohm, 2 % of the branch; its charge lands on the follower's output
XR2f_1 out_fb r2f_1 vss rhigh w=1u l=18.83u b=0 $ R2f = 9 units, 252k: with both switches R2/R1 is 2.20 in this range, against C1/C2 = 2.17
XR2f_2 r2f_1 r2f_2 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_3 r2f_2 r2f_3 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_4 r2f_3 r2f_4 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_5 r2f_4 r2f_5 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_6 r2f_5 r2f_6 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_7 r2f_6 r2f_7 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_8 r2f_7 r2f_8 vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XR2f_9 r2f_8 summing_fast vss rhigh w=1u l=18.83u b=0 $ unit of R2f, as the first
XMsel2 summing_fast sel summing vss sg13_hv_nmos w=2u l=0.45u ng=1 $ about 2 kohm at 1.2 V; 2 fF of gate on the summing node, about 3 mV at out per change, pA of leakage

* bias and its filter
* Msource is ten units of Mbias, so the bias line is filtered to keep Mbias noise off out above the loop bandwidth.
XMbias ib_ota ib_ota vdda vdda sg13_hv_pmos w=6u l=2u ng=1 $ 5 uA unit, about 0.25 V saturation voltage for headroom
XRfilter ib_ota pbias vss rhigh w=0.5u l=42.3u b=1 $ 276k, about 200 kHz with Cfilter and the mirror gates, settles in about 1 us at wake-up
XCfilter pbias vdda cap_cmim w=36.5u l=36.5u $ 2 pF MIM, because a MOS gate capacitor adds induced gate noise
XMtail tail pbias vdda vdda sg13_hv_pmos w=29u l=2u ng=5 $ 24 uA, 4.8 units of Mbias
XMsource out pbias vdda vdda sg13_hv_pmos w=60u l=2u ng=10 $ 50 uA, 10 units of Mbias

* input pair
XMinm mirror summing tail tail sg13_hv_pmos w=80u l=1u ng=8 $ gm/Id about 14/V at 12 uA, 80 um2 of gate for 1/f
XMinp stage1 vref_sh tail tail sg13_hv_pmos w=80u l=1u ng=8 $ matches Minm

* mirror load
XMload_diode mirror mirror vss vss sg13_hv_nmos w=10u l=2u ng=1 $ gm about half the pair's to keep its noise small
XMload stage1 mirror vss vss sg13_hv_nmos w=10u l=2u ng=1 $ matches Mload_diode

* second stage
XMsink out stage1 vss vss sg13_hv_nmos w=42u l=2u ng=4 $ 4.2 times Mload for 50 uA at zero systematic offset

* compensation
* Cc and Cout are large because out is integrated to 100 MHz for ENC, and above the loop bandwidth they set the OTA's noise.
XRz stage1 miller vss rhigh w=1u l=1.5u b=0 $ 2.4k, about 1/gm of Msink, removes the right-half-plane zero
XCca miller out cap_cmim w=57.7u l=57.7u $ Cc = 10 pF in two halves of 5 pF (the MIM cell stops at 8 pF), unity gain near 2.4 MHz
XCcb miller out cap_cmim w=57.7u l=57.7u $ second half of Cc
XCout out vss cap_cmim w=63.2u l=63.2u $ 6 pF, still 80 degrees of phase margin with the 1 pF load

* power-down
XMoff_bias ib_ota en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ pulls the bias line to vdda, every mirror off
XMoff_tail tail en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ minimum switch
XMoff_mirror mirror en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ minimum switch
XMoff_stage1 stage1 en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 $ minimum switch
XMoff_out out en_b vss vss sg13_hv_nmos w=2u l=0.5u ng=1 $ holds out at vss against the feedback network

.ends shaper

* shaper: CR-RC shaper on a two-stage Miller OTA

.subckt shaper pre_out out out_fb ib_ota vref_sh en en_b sel sel_b vddi vdda vss

* input network
XR1s pre_out series vss rhigh w=1u l=113.5u b=0 $ 168k, R1s*C1 = 0.84 us, the OTA loop adds the rest of the 1 us peaking time
XC1a series summing cap_cmim w=40.77u l=40.77u $ C1 = 5 pF in two 2.5 pF units, large for low R1s noise
XC1b series summing cap_cmim w=40.77u l=40.77u $ second unit of C1

* feedback network
XR2sa out_fb feedback_mid vss rhigh w=1u l=124u b=0 $ R2s*C2 = R1s*C1, with C2 and R2s scaled together for the gain
XR2sb feedback_mid summing vss rhigh w=1u l=124u b=0 $ second unit of R2s
XC2 out_fb summing cap_cmim w=39u l=39u $ 2.29 pF, C1/C2 = 2.18 puts the channel gain near 50 mV/fC at typ

* short range
* sel parallels each resistor with a second one for 0.5 us peaking. The input switch is a PMOS because
* pre_out sits at 2.0 to 2.9 V, the feedback switch an NMOS at the summing node, where the level is vref_sh
* and nearly constant, so its resistance does not follow the signal.
XR1f pre_out_fast series vss rhigh w=1u l=70u b=0 $ 104k, set with the switch for 0.5 us at typ
* The input switch's well is on vddi, not vdda, because pre_out is driven from vddi alone and would
* forward-bias a vdda well while vdda is still low. A well on pre_out itself was forward-biased by
* 0.57 V at the wake-up, when pre_out falls by a volt while the switch is off.
XMsel1 pre_out sel_b pre_out_fast vddi sg13_hv_pmos w=4u l=0.45u ng=1 $ about 2 kohm, 2 % of the branch; its charge lands on the follower's output
XR2fa out_fb fast_mid vss rhigh w=1u l=77u b=0 $ 114k, R2f = 2.2 R1f as R2s = 2.2 R1s
XR2fb fast_mid summing_fast vss rhigh w=1u l=77u b=0 $ second unit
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

* wiring
Cw_pre_out pre_out vss 10f $ about 100 um from csa_core
Cw_ib_ota ib_ota vss 10f $ about 100 um from bias_dist
Cw_vref_sh vref_sh vss 10f $ about 100 um from bias_dist
Cw_summing summing vss 8f $ C1, C2, R2s and Minm gate
Cw_out out vss 16f $ about 100 um to the output pin, with Cc, Cout and the second stage
Cw_out_fb out_fb vss 2f $ strap from out to C2 and R2s
Cw_pbias pbias vss 8f $ across the PMOS mirror row
Cw_stage1 stage1 vss 4f $ first stage to Msink and Rz
Cw_sel sel vss 10f $ about 100 um from the level shifter
Cw_sel_b sel_b vss 10f $ beside sel

.ends shaper

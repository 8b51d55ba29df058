* metsdd bias distribution

.subckt bias_dist iref ib_core ib_mf ib_ota vref_sh en en_b vdda vss

* iref cut-off and input branch
XMcut iref en cas vss sg13_hv_nmos w=2u l=1u ng=1     $ Vgs near 2.4 V when on, a few kohm; L=1 keeps off leakage low with the pin at vdda
* The level shift is a PMOS in triode with its gate on vss and its well on its source. Its drop
* follows the NMOS overdrive over process and temperature, where an rhigh drop fell to 10 mV of
* margin at hot with bcs passives. Both devices keep at least 140 mV at every corner and crossing run.
XMcas gate vss cas cas sg13_hv_pmos w=1.8u l=2u ng=1             $ about 0.35 V at 2 uA; sized for equal margins on XMdin and XMcin
XMcin gate cas tail vss sg13_hv_nmos w=8u l=1u ng=2   $ input cascode at the output cascodes' density, so Vds copies exactly
XMdin tail gate vss vss sg13_hv_nmos w=8u l=2u ng=2   $ two 4/2 units at 1 uA each, moderate inversion keeps Vdsat near 0.12 V

* ib_core sink, 10 uA
XMdcore core_mid gate vss vss sg13_hv_nmos w=40u l=2u ng=10     $ ten units, ratio 5
XMccore ib_core cas core_mid vss sg13_hv_nmos w=40u l=1u ng=10  $ cascode at the input density, holds 10 uA from 0.5 V up

* ib_ota sink, 5 uA
XMdota ota_mid gate vss vss sg13_hv_nmos w=20u l=2u ng=5        $ five units, ratio 2.5
XMcota ib_ota cas ota_mid vss sg13_hv_nmos w=20u l=1u ng=5      $ cascode at the input density

* ib_mf divider, first stage 1/80
* Both stages divide by equal units in parallel against the same units in series, so Vt and its drift cancel.
* Ratios set by W or L alone moved ib_mf by 2x between -20 and 70 C.
XMdiv1 pgate_mf gate divider1 vss sg13_hv_nmos w=1u l=2u ng=1   $ ten 1/2 units in series against 0.25 uA/um in the master, 25 nA
XMdiv2 divider1 gate divider2 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv3 divider2 gate divider3 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv4 divider3 gate divider4 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv5 divider4 gate divider5 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv6 divider5 gate divider6 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv7 divider6 gate divider7 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv8 divider7 gate divider8 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv9 divider8 gate divider9 vss sg13_hv_nmos w=1u l=2u ng=1   $ series unit
XMdiv10 divider9 gate vss vss sg13_hv_nmos w=1u l=2u ng=1       $ series unit

* ib_mf turn-around
XMmfp1 pgate_mf pgate_mf vdda vdda sg13_hv_pmos w=1u l=8u ng=1    $ 25 nA diode; 8 um2 for matching, still light enough for this slow node
XMmfp2 ngate_mf pgate_mf vdda vdda sg13_hv_pmos w=1u l=8u ng=1    $ copies 25 nA, 1:1

* ib_mf divider, second stage 1/90
* The units are 3 um long and the turn-around pair 1/8 because with 0.3/1 units and a 0.5/4 pair this
* divider's mismatch gave sigma(ln I0) of 0.27 of the channel's 0.36 at 27 C.
* The output stack is kept short because its inner nodes are lifted when the gate line rises and can only
* discharge through the 0.3 nA output. A stack of 25 took 9 us to settle.
* 18 units give 1.5 times the current of 27, which set I0 near 6.6 pA. With that I0 a sample 2.4 sigma low
* at slow_hot started 1.5 N*Ut below its 100 pA level after the preset and was 5.7 mV off at ready.
XMmfd ngate_mf ngate_mf vss vss sg13_hv_nmos w=5.4u l=3u ng=18    $ 18 units of 0.3/3
XMmfo1 ib_mf ngate_mf mf_stack1 vss sg13_hv_nmos w=0.3u l=3u ng=1     $ five units in series; one 0.3 um drain on the pin keeps 70 C junction leakage in the fA range
XMmfo2 mf_stack1 ngate_mf mf_stack2 vss sg13_hv_nmos w=0.3u l=3u ng=1 $ series unit
XMmfo3 mf_stack2 ngate_mf mf_stack3 vss sg13_hv_nmos w=0.3u l=3u ng=1 $ series unit
XMmfo4 mf_stack3 ngate_mf mf_stack4 vss sg13_hv_nmos w=0.3u l=3u ng=1 $ series unit
XMmfo5 mf_stack4 ngate_mf vss vss sg13_hv_nmos w=0.3u l=3u ng=1       $ series unit

* vref_sh feed
* The stack is fed from vdda through rhigh rather than from a mirror, because a 1:6 mirror put 80 nV/rtHz on
* vref_sh and the resistor adds about 3 nV. Its current also falls at slow_cold and rises at fast_hot, which
* works against the stack's own drift.
XMvsw vref_top en_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1     $ a few kohm in series with 420 kohm
XRvref vref_top vref_sh vss rhigh w=0.5u l=154u b=0             $ about 420 kohm, 5 uA at typ; the current sets the white noise

* vref_sh stack
* Vsg of a PMOS on Vgs of an NMOS, both near weak inversion, so vref_sh is 1/gm-low and its noise is the shot
* noise of 5 uA. Both drift down with temperature, so slow_cold and fast_hot set the window, not the supply.
XMvp vref_mid vref_mid vref_sh vref_sh sg13_hv_pmos w=320u l=4u ng=32  $ own well at vref_sh removes the body effect; W/L sets 1.2 V
XMvn vref_mid vref_mid vss vss sg13_hv_nmos w=320u l=4u ng=32          $ same W/L; 1280 um2 each keeps 1/f below white at 10 kHz
XCvref vref_sh vss cap_cmim w=26u l=26u                                $ about 1 pF, holds vref_sh against OTA kickback above 1 MHz

* power-down clamps
XMoffcas cas en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1       $ small, only holds the line at vss
XMoffgate gate en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1     $ small, only holds the line at vss
XMoffmf ngate_mf en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1   $ small, its off leakage is pA against 25 nA
XMoffvref vref_sh en_b vss vss sg13_hv_nmos w=1u l=1u ng=1    $ discharges Cvref and the stack in well under 1 us
XMoffmid vref_mid en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1  $ small, only holds the node at vss
XMoffpmf pgate_mf en vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1  $ small, holds the PMOS gate line at vdda

.ends bias_dist

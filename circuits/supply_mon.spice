* metsdd supply monitor: supply_ok at vddd logic levels once vdda and vddi are both up

.subckt supply_mon supply_ok vddi vdda vddd vss

* supply detectors
* Each PMOS conducts once its supply is a threshold above vddd, and then overpowers its sinks, so
* the node rises with the supply at about 1.9 to 2.2 V. The 40 um sink helps only while the
* output is low, which gives the trip some hysteresis and leaves the 200 um sink, a few tens of
* nA, as the only current once both supplies are up.
XMdeti vddi_up vddd vddi vddi sg13_hv_pmos w=1u l=1u $ microamps once on, far above its sinks, so the trip sits near vddd plus its threshold
XMholdi vddi_up supply_low vss vss sg13_hv_nmos w=0.3u l=40u $ about 0.2 uA at fast_hot, only while supply_ok is low
XMleaki vddi_up vddd vss vss sg13_hv_nmos w=0.3u l=200u $ 38 nA at fast_hot, pulls the node down when vddi falls
XMdeta vdda_up vddd vdda vdda sg13_hv_pmos w=1u l=1u $ as for vddi
XMholda vdda_up supply_low vss vss sg13_hv_nmos w=0.3u l=40u $ as for vddi
XMleaka vdda_up vddd vss vss sg13_hv_nmos w=0.3u l=200u $ as for vddi

* NAND on vddd
* Its inputs swing to vdda and vddi, which the thick-oxide gates take.
XMna supply_low vddi_up both vss sg13_hv_nmos w=1u l=0.45u $ minimum length; drives one inverter
XMnb both vdda_up vss vss sg13_hv_nmos w=1u l=0.45u $ as its series partner
XMpa supply_low vddi_up vddd vddd sg13_hv_pmos w=0.5u l=0.45u $ small, supply_low only needs to rise within a clock period
XMpb supply_low vdda_up vddd vddd sg13_hv_pmos w=0.5u l=0.45u $ as its parallel partner

* output inverter, drives the sequencer's input
XMop supply_ok supply_low vddd vddd sg13_hv_pmos w=1u l=0.45u $ twice the NMOS, because vddd gives little overdrive at slow_cold
XMon supply_ok supply_low vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum, drives the sequencer's input and 10 fF of wire

* wiring
Cw_supply_ok supply_ok vss 10f $ about 100 um to the pin

.ends supply_mon

* metsdd supply monitor: supply_ok at vddd logic levels once vdda and vddi are both up

.subckt supply_mon supply_ok vddi vdda vddd vss

* supply detectors
* Each PMOS conducts once its supply is a threshold above vddd, and then overpowers its sinks, so
* the node rises with the supply at about 1.9 to 2.2 V. The 40 um sink helps only while the
* output is low, which gives about 0.35 V of hysteresis and leaves the 200 um sink, a few tens of
* nA, as the only current once both supplies are up.
XMdeti vddi_up vddd vddi vddi sg13_hv_pmos w=1u l=1u
XMholdi vddi_up supply_low vss vss sg13_hv_nmos w=0.3u l=40u
XMleaki vddi_up vddd vss vss sg13_hv_nmos w=0.3u l=200u
XMdeta vdda_up vddd vdda vdda sg13_hv_pmos w=1u l=1u
XMholda vdda_up supply_low vss vss sg13_hv_nmos w=0.3u l=40u
XMleaka vdda_up vddd vss vss sg13_hv_nmos w=0.3u l=200u

* NAND on vddd
* Its inputs swing to vdda and vddi, which the thick-oxide gates take.
XMna supply_low vddi_up both vss sg13_hv_nmos w=1u l=0.45u
XMnb both vdda_up vss vss sg13_hv_nmos w=1u l=0.45u
XMpa supply_low vddi_up vddd vddd sg13_hv_pmos w=0.5u l=0.45u
XMpb supply_low vdda_up vddd vddd sg13_hv_pmos w=0.5u l=0.45u

* output inverter, drives the sequencer's input
XMop supply_ok supply_low vddd vddd sg13_hv_pmos w=1u l=0.45u
XMon supply_ok supply_low vss vss sg13_hv_nmos w=0.5u l=0.45u

* wiring
Cw_supply_ok supply_ok vss 10f $ about 100 um to the pin

.ends supply_mon

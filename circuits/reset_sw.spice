* metsdd input reset switch and preset

.subckt reset_sw in pre_fb reset reset_b vdda vss

* reset switch across Cf
* A PMOS on reset_b is used because an NMOS on reset is nearly off with its source at 2.0 to 2.6 V and body at vss.
* Its release charge is positive and works against the preset, so it is kept small.
XMsw in reset_b pre_fb vdda sg13_hv_pmos w=0.6u l=0.45u ng=1  $ twice minimum width for Ron under 20 kohm at in = 2.0 V; releases about +1 fC

* preset
* The top plate is on in so that the bottom-plate parasitic hangs on the driven reset line.
XCpre in reset cap_cmim w=1.14u l=1.14u                         $ minimum MIM, 2.1 fF, about -7 fC when reset falls by 3.3 V

.ends reset_sw

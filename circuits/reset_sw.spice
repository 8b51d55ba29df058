* metsdd input reset switch and preset

.subckt reset_sw in pre_fb reset reset_b vddi vss

* Every well and plate that touches the input is on vddi, the input stage's supply, and the reset line
* swings to vddi, so that nothing on vdda couples into the input.

* reset switch across Cf
* A PMOS on reset_b is used because an NMOS on reset is nearly off with its source at 2.0 to 2.6 V and body at vss.
* Its release charge is positive and works against the preset.
XMsw in reset_b pre_fb vddi sg13_hv_pmos w=0.6u l=0.45u ng=1  $ twice minimum width for Ron under 20 kohm at in = 2.0 V; releases +0.6 to +1.3 fC

* preset
* The landing must follow absolute temperature and not vdda, so the preset is not a MIM on the reset
* swing. This PMOS is held in inversion by M1's source-gate voltage while reset is high, and when reset
* falls its channel charge, which follows M1's overdrive, goes to the input.
XMpre reset in reset vddi sg13_hv_pmos w=1u l=17.2u ng=1  $ 11 to 13 fC; 0.3 um of length moves the landing by about 0.1 N*Ut

* preset slope
* The overdrive rises 15 % from -20 to 70 C where the landing needs about 36 %. This MIM's far plate
* steps from the input level to vddi at the release and takes back a charge that falls with
* temperature, so the net preset follows absolute temperature.
XCslope in slope cap_cmim w=1.92u l=1.92u                         $ 5.8 fF, takes back 4.3 to 6.4 fC
XMslopehold slope reset_b pre_fb vddi sg13_hv_pmos w=0.3u l=0.4u  $ minimum; holds the plate at the input level during reset
XMslopestep slope reset vddi vddi sg13_hv_pmos w=0.3u l=0.4u      $ minimum; settles 6 fF within a few ns

.ends reset_sw

* a cut of an extracted bias_dist, for metsdd.wakeup_forced: three diode units of the ib_mf divider,
* a series unit beside them on the same gate, and a device of another cell with the same connections
.subckt bias_dist iref ib_core ib_mf ib_ota vref_sh en en_b vdda vss
X3 ngate_mf ngate_mf vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X7 ib_mf ngate_mf mf_stack1 vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X9 ngate_mf ngate_mf vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
X12 pgate_mf pgate_mf vdda vdda sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X14 ngate_mf ngate_mf vss vss sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=3u pre_layout=0
Cw0 ngate_mf vss 1.2e-15
.ends
.subckt other ngate_mf vss
X1 ngate_mf ngate_mf vss vss sg13_hv_nmos w=0.3u l=3u
.ends

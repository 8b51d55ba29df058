* metsdd model: 1 fC through the bench's injection capacitor
.param t_inject = 4u
.param vinj = 0.096
Vpulse pulse_source 0 pulse(0 {-vinj} {t_inject} 20n 20n 1 2)
Rpulse pulse_source pulse 50
Vsense pulse injection 0
XCinj injection in cap_cmim w=2.58u l=2.58u
Nchannel in pre_out out channel_model

.control
set wr_singlescale
set wr_vecnames
tran 5n 8u 0 5n
wrdata pulse.txt v(out) i(vsense) v(pulse) v(pre_out)
.endc

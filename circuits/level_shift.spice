* metsdd 1.2 V to vdda level shifter

.subckt level_shift a y y_b vddd vdda vss

* input inverter on vddd
XMinp a_b a vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1   $ Vsg is only 1.08 V at slow_cold, so twice the NMOS for its one gate load
XMinn a_b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1     $ minimum length, drives one gate

* cross-coupled core
XMpd1 shift_b a vss vss sg13_hv_nmos w=4u l=0.45u ng=2      $ must overpower the pull-up with only vddd on its gate
XMpd2 shift a_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2      $ same as its pair
XMpu1 shift_b shift vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 $ weak pull-up, about a tenth of the pull-down at slow_cold
XMpu2 shift shift_b vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 $ same as its pair

* output inverters
* y is taken from shift_b, so on a falling input y_b rises about 1 ns before y falls and the reset switch
* opens before the preset edge arrives.
XMyp y shift_b vdda vdda sg13_hv_pmos w=4u l=0.45u ng=2     $ drives 200 fF of gates in about 2 ns
XMyn y shift_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1       $ half the PMOS width for a centred threshold
XMybp y_b shift vdda vdda sg13_hv_pmos w=4u l=0.45u ng=2    $ as for y
XMybn y_b shift vss vss sg13_hv_nmos w=2u l=0.45u ng=1      $ as for y

.ends level_shift

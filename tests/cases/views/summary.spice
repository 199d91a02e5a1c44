* netlist for the summary tests: 5 devices and 13.5 fF once expanded
.subckt leaf a b vss
M1 a b vss vss sg13_lv_nmos L=0.13u W=2u
X2 b a vss vss sg13_lv_pmos w=1e-06 l=1.3e-07
Cpar1 a vss 1.5f
Cpar2 b vss 0.25fF
R1 a b 12.5
.ends
.subckt top a b vss
Xleft a b vss leaf
Xright b a vss leaf
Cmim a b cap_cmim w=6.8u l=6.8u
Cwire a
+ vss 1e-14
.ends

* A subcircuit defined inside another
.subckt outer a b
.subckt inner a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
Xi a b inner
.ends
Xo p q outer
.end

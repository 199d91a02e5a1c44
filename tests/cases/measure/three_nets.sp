* A transistor with three nets
XM1 d g 0 sg13_lv_nmos w=1u l=0.13u
.end

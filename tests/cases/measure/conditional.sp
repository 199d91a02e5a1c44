* A conditional netlist, which the measure does not evaluate
.param big=1
.if (big == 1)
XM1 d g 0 0 sg13_lv_nmos w=2u l=0.13u
.else
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.endif
.end

* A control block without its end
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 1p 1n
.end

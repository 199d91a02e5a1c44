* One NMOS with each terminal on its own net, the source on ground
XM1 d g 0 b sg13_lv_nmos w=1u l=0.13u
.end

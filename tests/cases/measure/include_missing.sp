* An included file that is not there
.include no_such_part.cir
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end

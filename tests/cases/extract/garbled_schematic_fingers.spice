* fingers schematic with a finger count that is not whole
.subckt fingers d g s b
XM1 d g s b sg13_lv_nmos w=4u l=0.13u ng=1.5
.ends

* fingers schematic with a transistor of three nets
.subckt fingers d g s b
XM1 d g s sg13_lv_nmos w=4u l=0.13u ng=2
.ends

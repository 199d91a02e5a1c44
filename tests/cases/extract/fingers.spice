* one two-finger NMOS, schematic for the tests of embgrid.extract
.subckt fingers d g s b
XM1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2
.ends

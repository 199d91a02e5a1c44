* a cell, found beside the file that includes it
.subckt inner a b
XM3 a b mid 0 sg13_lv_nmos w=1u l=0.13u
.ends
Xi d2 d inner

* An instance with one net too few
.subckt cell d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
.ends
Xu a b cell
.end

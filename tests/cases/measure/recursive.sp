* A subcircuit that instantiates itself
.subckt cell d g s
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
Xagain d g s cell
.ends
Xu a b 0 cell
.end

* A bench whose devices sit in an included part
.include parts/top_part.cir
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end

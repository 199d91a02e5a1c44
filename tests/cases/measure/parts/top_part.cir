XM2 d2 g 0 0 sg13_lv_pmos w=1u l=0.13u
.include inner_part.cir
.end
XM9 lost after the end of the file

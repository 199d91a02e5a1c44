* a PMOS with three nets
.subckt bad a b c
XMP1 a b c sg13_lv_pmos w=4u l=0.13u ng=2
.ends

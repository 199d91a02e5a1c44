* a width that is not a number
.subckt bad a b c d
XMP1 a b c d sg13_lv_pmos w=wide l=0.13u
.ends

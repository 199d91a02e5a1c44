* a parameter with no value
.subckt bad a b
XC1 a b cap_cmim w= l=6.8u
.ends

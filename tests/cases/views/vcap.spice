* MIM unit used by vtest.spice
.subckt vcap top bottom
XC1 top bottom cap_cmim
+ w=6.8u l=6.8u
.ends

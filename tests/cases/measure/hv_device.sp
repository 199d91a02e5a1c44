* A thick-oxide device, which this measure does not know
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
XM2 d g 0 0 sg13_hv_nmos w=1u l=0.45u
.end

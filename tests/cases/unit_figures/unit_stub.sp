* Stand-in deck of a unit run, one transistor for the stress measure
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.end

* small test cell for embgrid.views: one two-finger NMOS and one MIM unit
.subckt vtest d g s b ctop cbot
XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=2
Xcap ctop cbot vcap
.ends

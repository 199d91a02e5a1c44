* vtest with the NMOS drawn 2 um wide but written 3 um wide
.subckt vtest d g s b ctop cbot
XM1 d g s b sg13_lv_nmos w=3u l=0.13u ng=2
Xcap ctop cbot vcap
.ends

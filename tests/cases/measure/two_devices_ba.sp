* Two devices, XMB listed first
XMB b1 b2 0 0 sg13_lv_pmos w=1u l=0.13u
XMA a1 a2 0 0 sg13_lv_nmos w=1u l=0.13u
.end

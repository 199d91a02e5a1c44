* Two devices, XMA listed first
XMA a1 a2 0 0 sg13_lv_nmos w=1u l=0.13u
XMB b1 b2 0 0 sg13_lv_pmos w=1u l=0.13u
.end

.subckt duo a y top vdd vss
xbuf_xfirst_xmn xbuf_mid a xbuf_xfirst_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u pre_layout=0
xbuf_xfirst_xmp xbuf_mid a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u pre_layout=0
xbuf_xfirst_xmt xbuf_xfirst_tail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u pre_layout=0
xbuf_xsecond_xmn y xbuf_mid xbuf_xsecond_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u pre_layout=0
xbuf_xsecond_xmp y xbuf_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u pre_layout=0
xbuf_xsecond_xmt xbuf_xsecond_tail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u pre_layout=0
xc1 top y cap_cmim w=5u l=5u
C1 a vdd 0.5f
C2 top vss 0.3f
C3 vss xbuf_mid 1f
C4 vss xbuf_xfirst_tail 0.4f
C5 xbuf_mid y 1.5f
C6 xbuf_xsecond_tail y 0.35f
.ends duo

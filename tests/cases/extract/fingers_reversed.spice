* fingers_pex.spice with the fingers in the other order and each written with drain and source exchanged
.SUBCKT fingers g d b s
X$2 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.4e-13 ad=6.2e-13 ps=2.18e-06 pd=4.28e-06
X$1 s g d b sg13_lv_nmos w=2e-06 l=1.3e-07 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
Cext_1 g d 0.1f
.ENDS fingers

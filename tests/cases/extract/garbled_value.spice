* a capacitor without a value
.SUBCKT fingers g d b s
X$1 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 s g d b sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.2e-13 ad=3.4e-13 ps=4.28e-06 pd=2.18e-06
Cext_1 d g
.ENDS fingers

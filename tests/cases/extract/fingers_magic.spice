* fingers, stand-in for Magic's netlist with 0.15 fF of wiring
.subckt fingers d g s b
X0 d g s b sg13_lv_nmos w=2u l=0.13u
X1 s g d b sg13_lv_nmos w=2u l=0.13u
Cw0 d g 0.15f
.ends fingers

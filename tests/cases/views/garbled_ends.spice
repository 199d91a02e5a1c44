* a subcircuit with no .ends
.subckt bad a b c d
XMN1 a b c d sg13_lv_nmos w=4u l=0.13u

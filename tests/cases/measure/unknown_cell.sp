* An instance of a cell that the netlist does not define
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
XU a b c nosuchcell
.end

* an instance of a subcircuit that is defined nowhere
.subckt bad a b
Xres a b nosuchcell
.ends

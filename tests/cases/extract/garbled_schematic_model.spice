* fingers schematic with a subcircuit that no file defines
.subckt fingers d g s b
XM1 d g s b nosuchcell
.ends

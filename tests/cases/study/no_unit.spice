* a netlist of another cell
.subckt pa_stack VDDPA VPARK VMID VSSPA gp sl sh gn top
X0 out gn VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
.ends

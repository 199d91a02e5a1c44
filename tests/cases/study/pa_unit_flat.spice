* flat pa_unit in the form of an extracted netlist: ports continued on a second line, per-finger devices, wire capacitance
.subckt pa_unit VDDPA VDRV VMID VPARK VSSPA VDDD
+ VSSD VREF lo_l lo_h EN top
X0 en_b EN VSSD VSSD sg13_lv_nmos w=2u l=0.13u
X1 en_b EN VDDD VDDD sg13_lv_pmos w=4u l=0.13u
X2 out lo_l VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
X3 out lo_l VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
X4 top out cap_cmim l=6.73u w=6.73u
Cw0 VDDPA out 1.5e-16
Cw1 out VSSPA 2.5f
.ends
.end

* pa_unit that brings its own pa_row, which the schematic cells define too
.subckt pa_row VDRV VMID VSSPA LO lo_l lo_h
X0 lo_l LO VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
.ends
.subckt pa_unit VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l lo_h EN top
X0 out lo_l VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
.ends

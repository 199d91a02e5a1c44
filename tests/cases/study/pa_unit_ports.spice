* pa_unit with EN and top swapped
.subckt pa_unit VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l lo_h top EN
X0 out lo_l VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
.ends

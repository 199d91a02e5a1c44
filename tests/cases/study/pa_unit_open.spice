* pa_unit whose port list is cut off by a stray continuation before any line
+ VSSD VREF lo_l lo_h EN top
.subckt pa_unit VDDPA VDRV VMID VPARK VSSPA VDDD
X0 out lo_l VSSPA VSSPA sg13_lv_nmos w=4u l=0.13u
.ends

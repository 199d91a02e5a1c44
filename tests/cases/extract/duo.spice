* two-stage buffer with a tail device and a MIM, schematic for the tests of embgrid.extract
.subckt stage in out vdd vss
XMN out in tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XMT tail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends

.subckt buffer in out vdd vss
Xfirst in mid vdd vss stage
Xsecond mid out vdd vss stage
.ends

.subckt duo a y top vdd vss
Xbuf a y vdd vss buffer
XC1 top y cap_cmim w=5u l=5u
.ends

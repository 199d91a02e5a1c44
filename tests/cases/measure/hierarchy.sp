* Hierarchy, ports, ground, a global net and skipped blocks
.param wn=1u
.global VPARK

.subckt cell vdd vss gp gn out wmul=1
XMP out gp vdd vdd sg13_lv_pmos w={2*wn} l=0.13u
XMN out gn mid vss sg13_lv_nmos
+ w=wn l=0.13u $ the continuation carries the sizes
XMC mid VPARK vss vss sg13_lv_nmos w = 1u l = 0.13u
XC1 out vss cap_cmim w=6.73u l=6.73u
XR1 mid vss rppd w=0.5u l=2u ; a kit resistor
.ends cell

.subckt PAIR vdd vss g out
Xa vdd vss g g out cell
Xb vdd gnd g g out CELL
.ends

vdd vdd 0 2.4
vpark vpark 0 1.35
XU vdd 0 in top pair
MX1 top in 0 0 sg13_lv_nmos w=1u l=0.13u
m2 top in 0 0 nmos_level1

.control
* an X word inside a control block is no instance
let xfoo = 1
.include /nowhere/not_read.cir
.endc
.lib /nowhere/cornerMOSlv.lib mos_tt
.lib mos_ff
Xinside a b c d nosuchcell
.endl
.end
Xafter a b c d nosuchcell

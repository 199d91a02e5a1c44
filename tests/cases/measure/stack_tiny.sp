* Tiny stacked inverter for the stress measure tests
*
* Two levels of hierarchy, a MIM cap and a resistor load at 2.4 GHz. The
* PMOS gate swings between 1.2 V and 2.4 V, the NMOS gate between 0 and 1.2 V.
* Run with: ngspice -b stack_tiny.sp (writes stack_tiny_bin.raw and
* stack_tiny_ascii.raw, each a transient followed by an operating point).

.param vdd=2.4 f0=2.4g per='1/f0' tr=20p

.subckt stack vdd vss inp inn mid out
XMP1 pmid inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 out mid pmid pmid sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 out mid nmid nmid sg13_lv_nmos w=1u l=0.13u ng=1
XMN1 nmid inn vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
.ends

.subckt unit vdd vss inp inn mid top
Xstack vdd vss inp inn mid out stack
XC1 top out cap_cmim w=6.73u l=6.73u
.ends

vdd vdd 0 'vdd'
vmid mid 0 'vdd/2'
vinp inp 0 pulse('vdd/2' 'vdd' 0 tr tr 'per/2-tr' per)
vinn inn 0 pulse(0 'vdd/2' 0 tr tr 'per/2-tr' per)
Xu vdd 0 inp inn mid top unit
rload top 0 50

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
option num_threads=1
tran 2p 2n
write stack_tiny_bin.raw
op
set appendwrite
write stack_tiny_bin.raw
unset appendwrite
set filetype=ascii
setplot tran1
write stack_tiny_ascii.raw
setplot op1
set appendwrite
write stack_tiny_ascii.raw
.endc

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.end

* pa_stack switching at 2.4 GHz into a resistor, written from tests/cases/extract/switching.sp by tests/test_extract.py
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.options reltol=1e-4
.include {netlist}
.param per=416.667p edge=20p dead=15p

* rails and the switching state (cascode and CN gates at VMID, CP off)
vddpa VDDPA 0 2.4
vmid VMID 0 1.2
vpark VPARK 0 1.35
vsspa VSSPA 0 0
vsl sl 0 1.2
vsh sh 0 1.2

* MP1 turns off before MN1 turns on, and MN1 off before MP1 on
vgp gp 0 PULSE(1.2 2.4 'per/2' edge edge 'per/2-edge' per)
vgn gn 0 PULSE(0 1.2 'per/2+edge+dead' edge edge 'per/2-3*edge-2*dead' per)

{instance}
rload top 0 50

.control
pre_osdi {osdi}
option num_threads=1
tran 1p 5n 0 1p
write {raw} v(top) i(vddpa) i(vmid) i(vpark)
.endc
.end

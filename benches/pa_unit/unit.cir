* pa_unit bench circuit, included by every run deck

* the parked-level reference, one row's carrier buffers and the unit under test
Xref VPARK VMID VSSPA VREF sl_reference
Xrow VDRV VMID VSSPA LO lo_l lo_h pa_row
Xdut VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l lo_h EN top pa_unit

* the stack ground is the reference node; the digital ground is its own source
vsspa VSSPA 0 0
vssd VSSD 0 0

* rails at the corner's levels
vddpa VDDPA 0 'vdd'
vdrv VDRV 0 'vdd'
vmid VMID 0 'vmid'
vpark VPARK 0 'vpark'
vddd VDDD 0 'vddd'

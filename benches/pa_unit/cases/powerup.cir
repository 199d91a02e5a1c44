* power-up: the PA rails ramp together, VDDD rises later ('tddd' past the end of the run means never), EN low
vddpa VDDPA 0 pwl(0 0 'tramp' 'vdd')
vdrv VDRV 0 pwl(0 0 'tramp' 'vdd')
vmid VMID 0 pwl(0 0 'tramp' 'vmid')
vpark VPARK 0 pwl(0 0 'tramp' 'vpark')
vddd VDDD 0 pwl(0 0 'tddd' 0 'tddd+tdddramp' 'vddd')
ven EN 0 0
vphase phase 0 pulse(0 1 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')
blo LO 0 v = v(VDDD) * v(phase)
rphase phase 0 1meg

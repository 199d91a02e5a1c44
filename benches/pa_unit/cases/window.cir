* enable and disable: EN rises and later falls, each time 'ten' after an LO fall
vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')
ven EN 0 pwl(0 0 'ton' 0 'ton+ten' 0 'ton+ten+tlo' 'vddd' 'toff+ten' 'vddd' 'toff+ten+tlo' 0)

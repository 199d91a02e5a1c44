* switching: EN high from the start, the carrier running, the unit into its share of the load
ven EN 0 'vddd'
vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')

* parked: EN low, the carrier running, the top plate swung at the fundamental of the code under test
ven EN 0 0
vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')
vtop top 0 sin(0 'swing' 'f0' 0 0 0)

* the other 63 units of the array, all switching: a square wave timed by the final gate of
* one of the row's other units, through their switch resistance and unit capacitors onto the
* joined top plates, and the array's matching network into 50 ohm
Barray rest 0 v = 'vdd' * 0.5 * (1 - tanh((v(load_gp1) - 0.5 * (v(VDRV) + v(VMID))) / 0.05))
Rarray rest bottom 'rrest'
Carray bottom top 'crest'
L1 top l1 'l1'
R1 l1 n2 'r1'
C2 n2 0 'c2'
L3 n2 l3 'l3'
R3 l3 rf 'r3'
RL rf 0 'rload'

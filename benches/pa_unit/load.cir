* one sixty-fourth of the array's load: every impedance of the matching network times 64
L1 top l1 'l1'
R1 l1 n2 'r1'
C2 n2 0 'c2'
L3 n2 l3 'l3'
R3 l3 rf 'r3'
RL rf 0 'rload'

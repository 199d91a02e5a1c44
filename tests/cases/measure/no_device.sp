* Passives only
.subckt unit top bottom
XC1 top bottom cap_cmim w=6.73u l=6.73u
.ends
Xu a 0 unit
XR1 a b rsil w=0.5u l=1u
XR2 b 0 rhigh w=0.5u l=1u
.end

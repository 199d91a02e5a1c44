* a capacitor with neither a value nor a model
.subckt top a b
C1 a b
.ends

* lumped coil, Q = 10 at 60 GHz
.subckt coil a b l=100p
rloss a mid {2*3.14159265*60e9*l/10}
lseries mid b {l}
.ends coil

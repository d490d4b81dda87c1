.subckt coil a b l=100p
rloss a mid {2*3.14159265*60e9*l/10} $ q = 10 at 60 ghz
lseries mid b {l}
.ends coil

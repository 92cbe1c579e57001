* Ground straps around the banks, as a share of their estimated length
.param strap=1

.subckt coil a b l=100p
.param rs={2*3.14159265*60e9*l/15}
L1 a mid {l}
R1 mid b {rs}  $ Q = 15 at 60 GHz
.ends coil

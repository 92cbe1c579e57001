* BANK SURROUNDINGS
* strap scales every ground strap from its drawn length. bank_load is added, in fF, to the
* load of every bank port, to show the margin against an extraction that is off.
.param strap=1 bank_load=0

.subckt coil a b l=100p
.param rs={2*3.14159265*60e9*l/15}
L1 a mid {l}
R1 mid b {rs}  $ Q = 15 at 60 GHz
.ends coil

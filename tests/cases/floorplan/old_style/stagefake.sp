* Coils with two pins and leads folded into them, as the stages were written before the wire cell
.subckt stagefake in out g g_n vss
Xbank bank_a bank_b bank_gnd bankfake
Xleft in vss coil l=26.25p
Xright out vss coil l=26.25p
.ends stagefake

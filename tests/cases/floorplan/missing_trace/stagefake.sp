* As the synthetic stage, but Xleft joins in directly, without the trace that its place needs.
.subckt stagefake in out g g_n vss
Xbank bank_a bank_b bank_gnd bankfake
Xlead_a in bank_a vss wire length=13
Xlead_b out bank_b vss wire length=13
Xstrap bank_gnd vss vss wire length={2.5*strap}
Xtrace_right out right vss wire length=38.5
Xleft in vss vss coil l=26.25p
Xright right vss vss coil l=26.25p
.ends stagefake

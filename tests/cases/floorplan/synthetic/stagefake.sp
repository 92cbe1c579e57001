* Each 26.25 pH coil is a loop of 10 um radius. Its terminal sits on the axis clearance edge right
* above its port, so each lead is 3 um in the bank and 10 um from the bank's edge to the axis trace.
.subckt stagefake in out g g_n vss
Xbank bank_a bank_b bankfake
Xlead_a in bank_a vss wire length=13
Xlead_b out bank_b vss wire length=13
Xleft in vss vss coil l=26.25p
Xright out vss vss coil l=26.25p
.ends stagefake

* The bank sits 10 um below the junctions in and out, so each lead is 3 um in the bank and 10 um
* outside. Each 26.25 pH loop has a radius of 10.04 um, and its pin a lands 48.5 - 10.04 um short of
* its junction. The strap is its length in the bank, because the plane comes up to the outline.
.subckt stagefake in out g g_n vss
Xbank bank_a bank_b bank_gnd bankfake
Xlead_a in bank_a vss wire length=13
Xlead_b out bank_b vss wire length=13
Xstrap bank_gnd vss vss wire length={2.5*strap}
Xtrace_left in left vss wire length=38.5
Xtrace_right out right vss wire length=38.5
Xleft left vss vss coil l=26.25p
Xright right vss vss coil l=26.25p
.ends stagefake

* Xlead_a is written 3 um longer than the floorplan draws it, Xlead_b is missing and Xlead_c has
* no counterpart in the floorplan.
.subckt stagefake in out g g_n vss
Xbank bank_a bank_b bankfake
Xlead_a in bank_a vss wire length=16
Xlead_c out bank_b vss wire length=13
Xleft in vss vss coil l=26.25p
Xright out vss vss coil l=26.25p
.ends stagefake

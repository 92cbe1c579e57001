* Lead and strap lengths as islaps/floorplan.py draws them around the banks of layout/banks.tcl,
* rounded to 1 um. Coil values are those tuned for the two-pin coils.
.subckt stage45 in out g g_n vss
Xbank n1 n2 n3 x1 x2 x3 bank_gnd g g_n vss bank45

* T SECTIONS
XLo1 in j1 vss coil l=15.8p
XLs1 j1 j2 vss coil l=137.4p
XLs2 j2 j3 vss coil l=137.4p
XLo2 j3 out vss coil l=15.8p

* BANK WIRING
Xlead_n1 j1 n1 vss wire length=11
Xlead_n2 j2 n2 vss wire length=11
Xlead_n3 j3 n3 vss wire length=11
Xstrap bank_gnd vss vss wire length={34*strap}

* DRAIN COILS
Xlead_x1 x1 drain1 vss wire length=16
XLd1 drain1 vss vss coil l=220.0p
Xlead_x2 x2 drain2 vss wire length=119
XLd2 drain2 vss vss coil l=239.5p
Xlead_x3 x3 drain3 vss wire length=16
XLd3 drain3 vss vss coil l=220.0p

.ends stage45

* Lead and strap lengths as islaps/floorplan.py draws them around the banks of layout/banks.tcl,
* rounded to 1 um. Coil values are those tuned for the two-pin coils.
.subckt stage11 in out g g_n vss
Xbank n1 n2 x1 x2 bank_gnd g g_n vss bank11

* T SECTIONS
XLo1 in j1 vss coil l=24.4p
XLs1 j1 j2 vss coil l=116.7p
XLo2 j2 out vss coil l=24.4p

* BANK WIRING
Xlead_n1 j1 n1 vss wire length=11
Xlead_n2 j2 n2 vss wire length=11
Xstrap bank_gnd vss vss wire length={29*strap}

* DRAIN COILS
Xlead_x1 x1 drain1 vss wire length=31
XLd1 drain1 vss vss coil l=371.8p
Xlead_x2 x2 drain2 vss wire length=31
XLd2 drain2 vss vss coil l=371.8p

.ends stage11

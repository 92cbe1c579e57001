* Lead and strap lengths as islaps/floorplan.py draws them around the banks of layout/banks.tcl,
* rounded to 1 um. Coil values are those tuned for the two-pin coils.
.subckt stage180 in out g g_n vss
Xbank bank_in bank_out a1 a2 b1 b2 gnd1 gnd2 g g_n vss bank180

* PORT LEADS
Xlead_in in bank_in vss wire length=33
Xlead_out out bank_out vss wire length=33

* GROUND STRAPS
Xstrap1 gnd1 vss vss wire length={11*strap}
Xstrap2 gnd2 vss vss wire length={11*strap}

* PORT COILS
Xport_in in vss vss coil l=146.4p
Xport_out out vss vss coil l=146.9p

* LOW-PASS SERIES COIL
Xlead_a1 a1 low1 vss wire length=10
Xlead_a2 a2 low2 vss wire length=10
Xlow low1 low2 vss coil l=137.4p

* HIGH-PASS SHUNT COILS
Xlead_b1 b1 high1 vss wire length=18
Xlead_b2 b2 high2 vss wire length=18
Xhigh1 high1 vss vss coil l=119.0p
Xhigh2 high2 vss vss coil l=117.6p

.ends stage180

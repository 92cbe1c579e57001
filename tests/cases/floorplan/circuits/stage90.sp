* Lead and strap lengths as islaps/floorplan.py draws them around the banks of layout/banks.tcl,
* rounded to 1 um. Coil values are those tuned for the two-pin coils.
.subckt stage90 in out g g_n vss
Xbank bank_in bank_out bank_tap_in bank_tap_out gnd1 gnd2 g g_n vss bank90

* PORT LEADS
Xlead_in in bank_in vss wire length=14
Xlead_out out bank_out vss wire length=14
Xlead_tap_in tap_in bank_tap_in vss wire length=10
Xlead_tap_out tap_out bank_tap_out vss wire length=10

* GROUND STRAPS
Xstrap1 gnd1 vss vss wire length={11*strap}
Xstrap2 gnd2 vss vss wire length={11*strap}

* PI COIL
Xseries in out vss coil l=100.3p

* SHUNT AND DRAIN COILS
Xshunt_in in tap_in vss coil l=152.3p
Xshunt_out out tap_out vss coil l=152.3p
Xdrain_in tap_in vss vss coil l=215.8p
Xdrain_out tap_out vss vss coil l=215.8p

.ends stage90

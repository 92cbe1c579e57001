.subckt stage90 in out g g_n vss
Xbank bank_in bank_out tap_in tap_out gnd1 gnd2 g g_n vss bank90

* PI COIL
Xseries in_Xseries out_Xseries vss coil l=77.4p $ with the Pi capacitors a 90 degree low-pass Pi in the phase state

* SHUNT COILS
* In the reference state each resonates its Pi node through the on shunt switch near 61 GHz, at the
* middle of the band, which matches that state while the bypass carries the signal.
Xshunt_in in_Xshunt_in tj_in_Xshunt_in vss coil l=65.8p
Xshunt_out out_Xshunt_out tj_out_Xshunt_out vss coil l=65.8p

* DRAIN COILS
* With the shunt coils each resonates the off shunt switch and the tap wiring above 85 GHz, well
* above the band, so that the shunt branch stays inductive and light in the phase state. They also
* hold the taps and the Pi nodes at vss.
Xdrain_in tj_in_Xdrain_in vss vss coil l=51.0p
Xdrain_out tj_out_Xdrain_out vss vss coil l=51.0p

* JUNCTION TRACES
* Lengths from the floorplan.
Xtrace_in_Xseries in in_Xseries vss wire length=15
Xtrace_in_Xshunt_in in in_Xshunt_in vss wire length=20.8
Xtrace_out_Xseries out out_Xseries vss wire length=14.4
Xtrace_out_Xshunt_out out out_Xshunt_out vss wire length=21
Xtrace_tj_in_Xshunt_in tj_in tj_in_Xshunt_in vss wire length=10.2
Xtrace_tj_out_Xshunt_out tj_out tj_out_Xshunt_out vss wire length=16.6
Xtrace_tj_in_Xdrain_in tj_in tj_in_Xdrain_in vss wire length=20.1
Xtrace_tj_out_Xdrain_out tj_out tj_out_Xdrain_out vss wire length=20.2

* LEADS AND STRAPS
* Lengths from the floorplan.
Xlead_in in bank_in vss wire length=14.8
Xlead_out out bank_out vss wire length=20.9
Xlead_tap_in tap_in tj_in vss wire length=11.1
Xlead_tap_out tap_out tj_out vss wire length=14.7
Xstrap1 gnd1 vss vss wire length={5*strap}
Xstrap2 gnd2 vss vss wire length={5*strap}

* EXTRACTION MARGIN
Xload_in bank_in vss cparasitic c={bank_load*1e-15}
Xload_out bank_out vss cparasitic c={bank_load*1e-15}
Xload_tap_in tap_in vss cparasitic c={bank_load*1e-15}
Xload_tap_out tap_out vss cparasitic c={bank_load*1e-15}

.ends stage90

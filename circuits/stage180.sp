.subckt stage180 in out g g_n vss
Xbank bank_in bank_out a1 a2 b1 b2 gnd1 gnd2 g g_n vss bank180

* PORT COILS
Xport_in in_Xport_in vss vss coil l=101.3p $ tunes out the switch junctions and the idle branch
Xport_out out_Xport_out vss vss coil l=118.3p

* LOW-PASS SERIES COIL
Xlow aj1 aj2 vss coil l=140.8p

* HIGH-PASS SHUNT COILS
Xhigh1 bj1 vss vss coil l=90.9p
Xhigh2 bj2 vss vss coil l=105.8p $ b2 carries the bottom plate of Cb, about 1 fF more than b1

* JUNCTION TRACES
* Lengths from the floorplan.
Xtrace_in_Xport_in in in_Xport_in vss wire length=20.2
Xtrace_out_Xport_out out out_Xport_out vss wire length=23.7

* LEADS AND STRAPS
* Lengths from the floorplan.
Xlead_in in bank_in vss wire length=21.7
Xlead_out out bank_out vss wire length=22.4
Xlead_a1 a1 aj1 vss wire length=10.2
Xlead_a2 a2 aj2 vss wire length=7.9
Xlead_b1 b1 bj1 vss wire length=9.6
Xlead_b2 b2 bj2 vss wire length=12.9
Xstrap1 gnd1 vss vss wire length={0.8*strap}
Xstrap2 gnd2 vss vss wire length={0.8*strap}

* EXTRACTION MARGIN
Xload_in bank_in vss cparasitic c={bank_load*1e-15}
Xload_out bank_out vss cparasitic c={bank_load*1e-15}
Xload_a1 a1 vss cparasitic c={bank_load*1e-15}
Xload_a2 a2 vss cparasitic c={bank_load*1e-15}
Xload_b1 b1 vss cparasitic c={bank_load*1e-15}
Xload_b2 b2 vss cparasitic c={bank_load*1e-15}

.ends stage180

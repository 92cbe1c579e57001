.subckt stage45 in out g g_n vss
Xbank n1 n2 n3 x1 x2 x3 gnd_rf g g_n vss bank45

* T SECTIONS
* Three switched nodes share the step, so each switched capacitor stays under 30 fF.
XLo1 in_XLo1 j1_XLo1 vss coil l=100.5p $ outer arm, set with the inner arms for match in both states
XLs1 j1_XLs1 j2_XLs1 vss coil l=168.2p $ inner arms of the first two sections
XLs2 j2_XLs2 j3_XLs2 vss coil l=168.2p $ mirror of XLs1
XLo2 j3_XLo2 out_XLo2 vss coil l=100.5p $ mirror of XLo1

* DRAIN COILS
* Each resonates its drain node, with its lead, below the band near 44 GHz. The middle coil is tuned
* apart from the outer two, whose leads are longer. They also hold x1 to x3 at vss.
XLd1 d1 vss vss coil l=119.2p
XLd2 d2 vss vss coil l=114.2p
XLd3 d3 vss vss coil l=119.2p

* JUNCTION TRACES
* Lengths from the floorplan.
Xtrace_in_XLo1 in in_XLo1 vss wire length=22.3
Xtrace_j1_XLo1 j1 j1_XLo1 vss wire length=20.2
Xtrace_j1_XLs1 j1 j1_XLs1 vss wire length=31
Xtrace_j2_XLs1 j2 j2_XLs1 vss wire length=29.6
Xtrace_j2_XLs2 j2 j2_XLs2 vss wire length=30
Xtrace_j3_XLs2 j3 j3_XLs2 vss wire length=31
Xtrace_j3_XLo2 j3 j3_XLo2 vss wire length=20
Xtrace_out_XLo2 out out_XLo2 vss wire length=22.2

* LEADS AND STRAP
* Lengths from the floorplan.
Xlead_n1 j1 n1 vss wire length=25.1
Xlead_n2 j2 n2 vss wire length=28.3
Xlead_n3 j3 n3 vss wire length=25.1
Xlead_x1 x1 d1 vss wire length=35.7
Xlead_x2 x2 d2 vss wire length=26.9
Xlead_x3 x3 d3 vss wire length=36.2
Xstrap gnd_rf vss vss wire length={2.2*strap}

* EXTRACTION MARGIN
Xload_n1 n1 vss cparasitic c={bank_load*1e-15}
Xload_n2 n2 vss cparasitic c={bank_load*1e-15}
Xload_n3 n3 vss cparasitic c={bank_load*1e-15}
Xload_x1 x1 vss cparasitic c={bank_load*1e-15}
Xload_x2 x2 vss cparasitic c={bank_load*1e-15}
Xload_x3 x3 vss cparasitic c={bank_load*1e-15}

.ends stage45

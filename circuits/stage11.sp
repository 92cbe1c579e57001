.subckt stage11 in out g g_n vss
Xbank n1 n2 x1 x2 gnd_rf g g_n vss bank11

* T SECTIONS
XLs1 j1_XLs1 j2_XLs1 vss coil l=125.4p $ inner arms of both sections

* DRAIN COILS
* Each resonates its drain node (switch, XCx, wiring, lead and its own ends) near 40 GHz, below
* the band, so the drain node stays capacitive across it. The coils also hold x1 and x2 at vss.
XLd1 d1 vss vss coil l=161.3p
XLd2 d2 vss vss coil l=161.3p

* OUTER ARMS
* Each arm is its trace alone, 28 pH, too little for a loop of its own.
Xarm_in in j1 vss wire length=66.7
Xarm_out j2 out vss wire length=66.7

* JUNCTION TRACES
* Lengths from the floorplan.
Xtrace_j1_XLs1 j1 j1_XLs1 vss wire length=7.9
Xtrace_j2_XLs1 j2 j2_XLs1 vss wire length=7.9

* LEADS AND STRAP
* Lengths from the floorplan.
Xlead_n1 j1 n1 vss wire length=10
Xlead_n2 j2 n2 vss wire length=10
Xlead_x1 x1 d1 vss wire length=9.2
Xlead_x2 x2 d2 vss wire length=9.3
Xstrap gnd_rf vss vss wire length={9.3*strap}

* EXTRACTION MARGIN
Xload_n1 n1 vss cparasitic c={bank_load*1e-15}
Xload_n2 n2 vss cparasitic c={bank_load*1e-15}
Xload_x1 x1 vss cparasitic c={bank_load*1e-15}
Xload_x2 x2 vss cparasitic c={bank_load*1e-15}

.ends stage11

.subckt stage22 in out g g_n vss
Xbank n1 n2 x1 x2 gnd_rf g g_n vss bank22

* T SECTIONS
XLo1 in_XLo1 j1_XLo1 vss coil l=103.1p $ outer arm, set with the inner arm for match in both states
XLs1 j1_XLs1 j2_XLs1 vss coil l=156.5p $ inner arms of both sections
XLo2 j2_XLo2 out_XLo2 vss coil l=103.1p $ mirror of XLo1

* DRAIN COILS
* Each resonates its drain node (switch, XCx, wiring, lead and its own ends) near 42 GHz, below
* the band, so the drain node stays capacitive across it and the step falls slowly with frequency.
* The coils also hold x1 and x2 at vss.
XLd1 d1 vss vss coil l=139.8p
XLd2 d2 vss vss coil l=139.8p

* JUNCTION TRACES
* Lengths from the floorplan.
Xtrace_in_XLo1 in in_XLo1 vss wire length=18.4
Xtrace_j1_XLo1 j1 j1_XLo1 vss wire length=18.8
Xtrace_j1_XLs1 j1 j1_XLs1 vss wire length=22
Xtrace_j2_XLs1 j2 j2_XLs1 vss wire length=21.9
Xtrace_j2_XLo2 j2 j2_XLo2 vss wire length=16
Xtrace_out_XLo2 out out_XLo2 vss wire length=18.6

* LEADS AND STRAP
* Lengths from the floorplan.
Xlead_n1 j1 n1 vss wire length=19.1
Xlead_n2 j2 n2 vss wire length=18.7
Xlead_x1 x1 d1 vss wire length=12.1
Xlead_x2 x2 d2 vss wire length=6.2
Xstrap gnd_rf vss vss wire length={9.3*strap}

* EXTRACTION MARGIN
Xload_n1 n1 vss cparasitic c={bank_load*1e-15}
Xload_n2 n2 vss cparasitic c={bank_load*1e-15}
Xload_x1 x1 vss cparasitic c={bank_load*1e-15}
Xload_x2 x2 vss cparasitic c={bank_load*1e-15}

.ends stage22

.subckt islaps rf_in rf_out b0 b1 b2 b3 b4 vdd vss
Xdriver b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g0_n g1_n g2_n g3_n g4_n vdd vss driver

* RF PATH
* The small 11.25 and 22.5 degree bits sit between larger ones. Line lengths are
* those of the floorplan.
Xline0 rf_in n1 vss line length=50
Xstage180 n1 n2 g4 g4_n vss stage180
Xline1 n2 n3 vss line length=86.1
Xstage11 n3 n4 g0 g0_n vss stage11
Xline2 n4 n5 vss line length=67.1
Xstage45 n5 n6 g2 g2_n vss stage45
Xline3 n6 n7 vss line length=133.6
Xstage22 n7 n8 g1 g1_n vss stage22
Xline4 n8 n9 vss line length=83.1
Xstage90 n9 n10 g3 g3_n vss stage90
Xline5 n10 rf_out vss line length=50

* GATE LINE LOADS
* About 150 um of Metal2 from the driver to each bank
Xw0 g0 vss cparasitic c=15f
Xw0n g0_n vss cparasitic c=15f
Xw1 g1 vss cparasitic c=15f
Xw1n g1_n vss cparasitic c=15f
Xw2 g2 vss cparasitic c=15f
Xw2n g2_n vss cparasitic c=15f
Xw3 g3 vss cparasitic c=15f
Xw3n g3_n vss cparasitic c=15f
Xw4 g4 vss cparasitic c=15f
Xw4n g4_n vss cparasitic c=15f
.ends islaps

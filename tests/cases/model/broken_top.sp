* The top level with stage45 left out, so the RF path stops at n5
.subckt islaps rf_in rf_out b0 b1 b2 b3 b4 vdd vss
Xdriver b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g0_n g1_n g2_n g3_n g4_n vdd vss driver
Xline0 rf_in n1 vss line length=50
Xstage180 n1 n2 g4 g4_n vss stage180
Xline1 n2 n3 vss line length=100
Xstage11 n3 n4 g0 g0_n vss stage11
Xline2 n4 n5 vss line length=100
Xline3 n6 n7 vss line length=100
Xstage22 n7 n8 g1 g1_n vss stage22
Xline4 n8 n9 vss line length=100
Xstage90 n9 n10 g3 g3_n vss stage90
Xline5 n10 rf_out vss line length=50
.ends islaps

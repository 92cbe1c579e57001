.subckt islaps rf_in rf_out g0 g0_n vss
Xline0 rf_in n1 vss line length=50
Xstagefake n1 n2 g0 g0_n vss stagefake
Xline1 n2 rf_out vss line length=50
.ends islaps

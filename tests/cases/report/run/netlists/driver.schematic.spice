* driver
.subckt driver b0 b1 b2 b3 b4 g0 g0_n g1 g1_n g2 g2_n g3 g3_n g4 g4_n vdd vss
.ends

* Cells as signoff lists them for the model, cut to their first lines
.subckt bank180 in out a1 a2 b1 b2 gnd1 gnd2 g g_n vss
.ends bank180
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt driver b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g0_n g1_n g2_n g3_n g4_n vdd vss
.ends driver

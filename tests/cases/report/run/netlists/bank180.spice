* bank180, extracted by Magic
.subckt bank180 in out a1 a2 b1 b2 gnd1 gnd2 g g_n vss
.ends

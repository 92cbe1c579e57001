* bank90, extracted by Magic
.subckt bank90 in out tap_in tap_out gnd1 gnd2 g g_n vss
.ends

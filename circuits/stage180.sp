.subckt stage180 in out g g_n vss
Xbank bank_in bank_out a1 a2 b1 b2 gnd1 gnd2 g g_n vss bank180

* PORT LEADS
Xlead_in in bank_in coil l=6.6p $ 20 um
Xlead_out out bank_out coil l=6.6p

* GROUND STRAPS
Xstrap1 gnd1 vss coil l={13p*strap} $ 40 um ground strap
Xstrap2 gnd2 vss coil l={13p*strap}

* PORT COILS
Xport_in in vss coil l=142p $ tunes out the switch junctions and the idle branch
Xport_out out vss coil l=142p

* LOW-PASS SERIES COIL
Xlow a1 a2 coil l=137.7p $ 124.5 pH with the a1 and a2 leads folded in

* HIGH-PASS SHUNT COILS
Xhigh1 b1 vss coil l=117.1p $ 110.5 pH with the b1 lead folded in
Xhigh2 b2 vss coil l=117.1p $ 110.5 pH with the b2 lead folded in

* LEAD LOADS
Xload_in in vss cparasitic c=2f
Xload_out out vss cparasitic c=2f
Xload_a1 a1 vss cparasitic c=2f
Xload_a2 a2 vss cparasitic c=2f
Xload_b1 b1 vss cparasitic c=2f
Xload_b2 b2 vss cparasitic c=2f

.ends stage180

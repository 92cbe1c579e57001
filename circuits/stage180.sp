.subckt stage180 in out g g_n vss
Xbank bank_in bank_out a1 a2 b1 b2 gnd1 gnd2 g g_n vss bank180

* PORT LEADS
Xlead_in in bank_in coil l=9.9p $ 30 um, 10 um of plate in the bank and 20 um to the coils
Xlead_out out bank_out coil l=9.9p

* GROUND STRAPS
Xstrap1 gnd1 vss coil l={8.3p*strap} $ 25 um, 5 um in the bank and 20 um to the ground frame
Xstrap2 gnd2 vss coil l={8.3p*strap}

* PORT COILS
Xport_in in vss coil l=146.4p $ tunes out the switch junctions and the idle branch
Xport_out out vss coil l=146.9p

* LOW-PASS SERIES COIL
Xlow a1 a2 coil l=137.4p $ a1 and a2 leads (26 um each) folded in

* HIGH-PASS SHUNT COILS
Xhigh1 b1 vss coil l=119.0p $ b1 lead (29 um) folded in
Xhigh2 b2 vss coil l=117.6p $ b2 lead folded in, and b2 carries the bottom plate of Cb with 1 fF more

* LEAD LOADS
Xload_in in vss cparasitic c={(2+bank_load)*1e-15}
Xload_out out vss cparasitic c={(2+bank_load)*1e-15}
Xload_a1 a1 vss cparasitic c={(2+bank_load)*1e-15}
Xload_a2 a2 vss cparasitic c={(2+bank_load)*1e-15}
Xload_b1 b1 vss cparasitic c={(2+bank_load)*1e-15}
Xload_b2 b2 vss cparasitic c={(2+bank_load)*1e-15}

.ends stage180

.subckt stage90 in out g g_n vss
Xbank bank_in bank_out tap_in tap_out gnd1 gnd2 g g_n vss bank90

* PORT LEADS
Xlead_in in bank_in coil l=9.9p  $ 30 um, 10 um of plate in the bank and 20 um to the coils
Xlead_out out bank_out coil l=9.9p

* GROUND STRAPS
Xstrap1 gnd1 vss coil l={9.6p*strap}  $ 29 um, 9 um in the bank and 20 um to the ground frame
Xstrap2 gnd2 vss coil l={9.6p*strap}

* PI COIL
Xseries in out coil l=100.3p  $ 43 ohm, the bypass off capacitance makes up the rest

* SHUNT COILS
* Each resonates its Pi capacitor through the on shunt switch in the reference state.
Xshunt_in in tap_in coil l=152.3p  $ 22 um tap lead folded in
Xshunt_out out tap_out coil l=152.3p

* DRAIN COILS
* Each, with the off switch and the tap wiring (about 30 fF), resonates just below the band, so the
* off branch adds a little capacitance to the Pi and loads it only lightly. They also hold the taps at vss.
Xdrain_in tap_in vss coil l=215.8p
Xdrain_out tap_out vss coil l=215.8p

* LEAD LOADS
Xload_in bank_in vss cparasitic c={(2+bank_load)*1e-15}
Xload_out bank_out vss cparasitic c={(2+bank_load)*1e-15}
Xload_tap_in tap_in vss cparasitic c={(2+bank_load)*1e-15}
Xload_tap_out tap_out vss cparasitic c={(2+bank_load)*1e-15}

.ends stage90

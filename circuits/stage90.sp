.subckt stage90 in out g g_n vss
Xbank in out tap_in tap_out g g_n vss bank90

* SERIES COIL
Xseries in out coil l=105.5p  $ Pi coil, bypassed in the reference state

* SHUNT COILS
Xtune_in in tap_in coil l=282.2p  $ cancels the Pi capacitance when the shunt switch is on
Xtune_out out tap_out coil l=282.2p  $ same as tune_in

* LEAD WIRES
Xclead_in in vss cparasitic c=2f  $ estimate
Xclead_out out vss cparasitic c=2f  $ estimate

.ends stage90

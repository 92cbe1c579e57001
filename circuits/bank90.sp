.subckt bank90 in out tap_in tap_out g g_n vss

* REFERENCE-STATE SWITCHES
Xbypass in gate_bypass out vss sg13_lv_nmos w=55.88u l=0.13u ng=22  $ 12 ohm across the Pi coil, its junctions are part of the Pi capacitors
Xrgate_bypass g_n gate_bypass vss rppd w=0.5u l=10.1u  $ 5.3 kohm, 0.48 ns with 90 fF of gate
Xshunt_in tap_in gate_shunt_in vss vss sg13_lv_nmos w=21.84u l=0.13u ng=8  $ rest of the 13 um2 budget, split with the bypass for least loss
Xrgate_shunt_in g_n gate_shunt_in vss rppd w=0.5u l=25.9u  $ 13.3 kohm, 0.48 ns with 36 fF of gate
Xshunt_out tap_out gate_shunt_out vss vss sg13_lv_nmos w=21.84u l=0.13u ng=8  $ same as shunt_in
Xrgate_shunt_out g_n gate_shunt_out vss rppd w=0.5u l=25.9u  $ same as shunt_in

* CAPACITORS
* The off shunt branches supply part of the Pi capacitance, so the tap nodes carry only the smallest MIM.
Xctap_in tap_in vss cap_cmim w=1.14u l=1.14u  $ smallest MIM, trims the off-state branch
Xctap_out tap_out vss cap_cmim w=1.14u l=1.14u  $ same as ctap_in

* DC PATH
* Every node reaches this resistor through the coils, because the shunt switches are off in the phase state.
Xbleed in vss vss rppd w=0.5u l=20u  $ 10 kohm, negligible loss

* WIRE LOADS
Xcwire_in in vss cparasitic c=2f  $ estimate
Xcwire_out out vss cparasitic c=2f  $ estimate
Xcwire_tap_in tap_in vss cparasitic c=2f  $ estimate
Xcwire_tap_out tap_out vss cparasitic c=2f  $ estimate

.ends bank90

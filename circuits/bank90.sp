.subckt bank90 in out tap_in tap_out gnd1 gnd2 g g_n vss

* g is not used here. The pin is kept so that every bank has the same control ports.

* BYPASS
* Kept small, because its off capacitance sits across the Pi coil and steepens the step over the band.
Xbypass in gate_bypass out vss sg13_lv_nmos w=27.6u l=0.13u ng=12  $ 23 ohm on in the reference state
Xrgate_bypass g_n gate_bypass vss rppd w=0.5u l=20u  $ 10.3 kohm, 0.45 ns with 44 fF of gate

* PI CAPACITORS
* Connected in both states. The reference state cancels them with the shunt coils.
Xcpi_in in gnd1 cap_cmim w=3.87u l=3.87u  $ 25 fF, the switch junctions and extracted wiring make up the Pi capacitance
Xcpi_out out gnd2 cap_cmim w=3.87u l=3.87u  $ mirror of Xcpi_in

* SHUNT SWITCHES
* On in the reference state only. Their drain coils open the branch in the phase state.
Xshunt_in tap_in gate_shunt_in gnd1 vss sg13_lv_nmos w=58.56u l=0.13u ng=24  $ 11 ohm, rest of the 18.7 um2 budget
Xrgate_shunt_in g_n gate_shunt_in vss rppd w=0.5u l=10u  $ 5.2 kohm, 0.49 ns with 94 fF of gate
Xshunt_out tap_out gate_shunt_out gnd2 vss sg13_lv_nmos w=58.56u l=0.13u ng=24  $ mirror of Xshunt_in
Xrgate_shunt_out g_n gate_shunt_out vss rppd w=0.5u l=10u  $ mirror of Xrgate_shunt_in

.ends bank90

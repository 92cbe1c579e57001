.subckt bank90 in out tap_in tap_out gnd1 gnd2 g g_n vss

* g is not used here. The pin is kept so that every bank has the same control ports.
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.
* Every switch is on in the reference state, where g_n is high, and off in the phase state.

* BYPASS
* Shorts the stage's series coil in the reference state.
Xbypass in gate_bypass out vss sg13_lv_nmos w=17.5u l=0.13u ng=7 $ 37 ohm on, small because its off capacitance sits across the series coil, the count stays odd so that in and out get as many stripes
Xrgate_bypass g_n gate_bypass vss rppd w=0.5u l=20u $ 10.3 kohm, 0.29 ns with 28 fF of gate

* PI CAPACITORS
* Connected in both states.
Xcpi_in in gnd1 cap_cmim w=3.32u l=3.32u $ 17.1 fF, the switch junctions and the wiring make up the rest of the Pi capacitance
Xcpi_out out gnd2 cap_cmim w=3.32u l=3.32u $ mirror of Xcpi_in

* TAP CAPACITORS
* The layout draws them only when the netlist holds them.
Xct_in tap_in gnd1 cap_cmim w=1.21u l=1.21u $ 2.4 fF, trims the tap node that the drain coil resonates
Xct_out tap_out gnd2 cap_cmim w=1.21u l=1.21u $ mirror of Xct_in

* SHUNT SWITCHES
* Each grounds the stage's shunt coil at its tap, which then resonates the Pi capacitance.
Xshunt_in tap_in gate_shunt_in gnd1 vss sg13_lv_nmos w=110u l=0.13u ng=44 $ 5.9 ohm on, keeps the Q of the reference-state resonator, 44 fingers of 2.5 um
Xrgate_shunt_in g_n gate_shunt_in vss rppd w=0.5u l=6u $ 3.2 kohm, 0.56 ns with 176 fF of gate
Xshunt_out tap_out gate_shunt_out gnd2 vss sg13_lv_nmos w=110u l=0.13u ng=44 $ mirror of Xshunt_in
Xrgate_shunt_out g_n gate_shunt_out vss rppd w=0.5u l=6u $ mirror of Xrgate_shunt_in

.ends bank90

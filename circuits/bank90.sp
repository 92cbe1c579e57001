.subckt bank90 in out tap_in tap_out gnd1 gnd2 g g_n vss

* g is not used here. The pin is kept so that every bank has the same control ports.
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.
* Every switch is on in the reference state, where g_n is high, and off in the phase state.

* BYPASS
* Shorts the stage's series coil in the reference state.
Xbypass in gate_bypass out vss sg13_lv_nmos w=37.5u l=0.13u ng=15 $ 17 ohm on, its off capacitance sits across the series coil, the count stays odd so that in and out get as many stripes
Xrgate_bypass g_n gate_bypass vss rppd w=0.5u l=16.5u $ 8.5 kohm, 0.51 ns with 60 fF of gate

* PI CAPACITORS
* Connected in both states.
Xcpi_in in gnd1 cap_cmim w=5.27u l=5.27u $ 42.5 fF, the switch junctions and the wiring make up the rest of the Pi capacitance
Xcpi_out out gnd2 cap_cmim w=5.27u l=5.27u $ mirror of Xcpi_in

* SHUNT SWITCHES
* Each grounds the stage's shunt coil at its tap, which then resonates the Pi capacitance.
Xshunt_in tap_in gate_shunt_in gnd1 vss sg13_lv_nmos w=115u l=0.13u ng=46 $ 5.6 ohm on, keeps the Q of the reference-state resonator, 46 fingers of 2.5 um
Xrgate_shunt_in g_n gate_shunt_in vss rppd w=0.5u l=5.5u $ 2.8 kohm, 0.52 ns with 184 fF of gate
Xshunt_out tap_out gate_shunt_out gnd2 vss sg13_lv_nmos w=115u l=0.13u ng=46 $ mirror of Xshunt_in
Xrgate_shunt_out g_n gate_shunt_out vss rppd w=0.5u l=5.5u $ mirror of Xrgate_shunt_in

.ends bank90

.subckt bank90 in out x_in x_out gnd1 gnd2 g g_n vss

* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.

* BYPASS
* On in the reference state, across the stage.
Xbypass in gate_bypass out vss sg13_lv_nmos w=37.5u l=0.13u ng=15 $ 17 ohm on, the count stays odd so that in and out get as many stripes
Xrgate_bypass g_n gate_bypass vss rppd w=0.5u l=15u $ 7.7 kohm, gate time constant about 0.5 ns

* PI CAPACITORS
* Connected in both states. Their bottom plates are the drain nodes, whose coils hang outside the bank.
Xcpi_in in x_in cap_cmim w=5.01u l=5.01u $ 38.5 fF, first cut of the Pi capacitance
Xcpi_out out x_out cap_cmim w=5.01u l=5.01u $ mirror of Xcpi_in

* SHUNT SWITCHES
* On in the phase state only.
* A fixed shunt Xcf_in (in to gnd1) or a drain MIM Xcx_in (x_in to gnd1), with their mirrors, joins
* here once its side reaches 1.2 um. The layout draws whichever of them the netlist holds.
Xshunt_in x_in gate_shunt_in gnd1 vss sg13_lv_nmos w=20u l=0.13u ng=8 $ 32 ohm on, 8 fingers of 2.5 um
Xrgate_shunt_in g gate_shunt_in vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant about 0.33 ns
Xshunt_out x_out gate_shunt_out gnd2 vss sg13_lv_nmos w=20u l=0.13u ng=8 $ mirror of Xshunt_in
Xrgate_shunt_out g gate_shunt_out vss rppd w=0.5u l=20u $ mirror of Xrgate_shunt_in

* DC RETURN
* Nothing else holds in and out at vss while the bypass is off.
XRdc_in in vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds in at vss
XRdc_out out vss vss rppd w=0.5u l=19u $ mirror of XRdc_in

.ends bank90

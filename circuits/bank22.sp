.subckt bank22 n1 n2 x1 x2 gnd1 gnd2 g g_n vss

* FIXED SHUNT
XCf1 n1 gnd1 cap_cmim w=4.815u l=4.815u $ 35.6 fF, with the coils matches both states
XCf2 n2 gnd2 cap_cmim w=4.815u l=4.815u $ mirror of XCf1

* SWITCHED SHUNT
* Both switches are on in the phase state only, so the reference state holds no gate area.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
XCs1 n1 x1 cap_cmim w=2.985u l=2.985u $ 13.8 fF, sets the 22.5-degree step
XCs2 n2 x2 cap_cmim w=2.985u l=2.985u $ mirror of XCs1
XCx1 x1 gnd1 cap_cmim w=2.11u l=2.11u $ 7.0 fF, lets the capacitor corner offset the switch corner
XCx2 x2 gnd2 cap_cmim w=2.11u l=2.11u $ mirror of XCx1
XM1 x1 gate1 gnd1 vss sg13_lv_nmos w=26.84u l=0.13u ng=11 $ 24 ohm on, widest the gate area budget allows
XM2 x2 gate2 gnd2 vss sg13_lv_nmos w=26.84u l=0.13u ng=11 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.45 ns
XR2 g gate2 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.45 ns

* DC RETURN
XRdc n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1, n2 and the coil nodes at vss

.ends bank22

.subckt bank11 n1 n2 x1 x2 gnd1 gnd2 g g_n vss

* FIXED SHUNT
XCf1 n1 gnd1 cap_cmim w=4.21u l=4.21u $ 27.3 fF, with the coils matches both states
XCf2 n2 gnd2 cap_cmim w=4.21u l=4.21u $ mirror of XCf1

* SWITCHED SHUNT
* Both switches are on in the phase state only, so the reference state holds no gate area.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
XCs1 n1 x1 cap_cmim w=2.21u l=2.21u $ 7.7 fF, sets the 11.25-degree step
XCs2 n2 x2 cap_cmim w=2.21u l=2.21u $ mirror of XCs1
XCx1 x1 gnd1 cap_cmim w=1.15u l=1.15u $ 2.2 fF, lets the capacitor corner offset the switch corner
XCx2 x2 gnd2 cap_cmim w=1.15u l=1.15u $ mirror of XCx1
XM1 x1 gate1 gnd1 vss sg13_lv_nmos w=15.9u l=0.13u ng=6 $ 40 ohm on, balances on-state loss against off capacitance
XM2 x2 gate2 gnd2 vss sg13_lv_nmos w=15.9u l=0.13u ng=6 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.27 ns
XR2 g gate2 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.27 ns

* DC RETURN
XRdc n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1, n2 and the coil nodes at vss

.ends bank11

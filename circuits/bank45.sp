.subckt bank45 n1 n2 n3 x1 x2 x3 gnd1 gnd2 gnd3 g g_n vss

* FIXED SHUNT
XCf1 n1 gnd1 cap_cmim w=3.785u l=3.785u $ 22.1 fF, with the coils matches both states
XCf2 n2 gnd2 cap_cmim w=5.455u l=5.455u $ 45.5 fF, the middle node carries the larger fixed load
XCf3 n3 gnd3 cap_cmim w=3.785u l=3.785u $ mirror of XCf1

* SWITCHED SHUNT
* All three switches are on in the phase state only, so the reference state holds no gate area.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
XCs1 n1 x1 cap_cmim w=3.28u l=3.28u $ 16.7 fF, about a third of the 45-degree step
XCs2 n2 x2 cap_cmim w=3.18u l=3.18u $ 15.7 fF, about a third of the step
XCs3 n3 x3 cap_cmim w=3.28u l=3.28u $ mirror of XCs1
XCx1 x1 gnd1 cap_cmim w=1.215u l=1.215u $ 2.4 fF, lets the capacitor corner offset the switch corner
XCx2 x2 gnd2 cap_cmim w=1.67u l=1.67u $ 4.5 fF, same purpose at the middle node
XCx3 x3 gnd3 cap_cmim w=1.215u l=1.215u $ mirror of XCx1
XM1 x1 gate1 gnd1 vss sg13_lv_nmos w=25.5u l=0.13u ng=10 $ 25 ohm on, the three switches share 10 um2 of gate
XM2 x2 gate2 gnd2 vss sg13_lv_nmos w=25.9u l=0.13u ng=10 $ 25 ohm on, takes the rest of the gate area
XM3 x3 gate3 gnd3 vss sg13_lv_nmos w=25.5u l=0.13u ng=10 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.43 ns
XR2 g gate2 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.44 ns
XR3 g gate3 vss rppd w=0.5u l=20u $ 10.3 kohm, gate time constant 0.43 ns

* DC RETURN
XRdc n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1 to n3 and the series coils at vss

.ends bank45

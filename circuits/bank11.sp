.subckt bank11 n1 n2 x1 x2 gnd_rf g g_n vss

* Every switch source and MIM bottom plate returns through gnd_rf. A port named gnd is not
* possible, because ngspice merges any node called gnd with ground.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.

* FIXED SHUNT
XCf1 n1 gnd_rf cap_cmim w=1.64u l=1.64u $ 4.3 fF, with the coils matches both states
XCf2 n2 gnd_rf cap_cmim w=1.64u l=1.64u $ mirror of XCf1

* SWITCHED SHUNT
* Both switches are on in the phase state only, so the reference state holds no gate area.
XCs1 n1 x1 cap_cmim w=3.66u l=3.66u $ 20.7 fF, sets the 11.25-degree step
XCs2 n2 x2 cap_cmim w=3.66u l=3.66u $ mirror of XCs1
XCx1 x1 gnd_rf cap_cmim w=5.22u l=5.22u $ 41.7 fF, lets the capacitor corner offset the switch corner
XCx2 x2 gnd_rf cap_cmim w=5.22u l=5.22u $ mirror of XCx1
XM1 x1 gate1 gnd_rf vss sg13_lv_nmos w=60u l=0.13u ng=24 $ 11 ohm on, 24 fingers of 2.5 um
XM2 x2 gate2 gnd_rf vss sg13_lv_nmos w=60u l=0.13u ng=24 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=10u $ 5.2 kohm, gate time constant about 0.5 ns
XR2 g gate2 vss rppd w=0.5u l=10u $ mirror of XR1

* DC RETURN
* Each node has its own resistor, so that the two halves stay mirror images.
XRdc1 n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1 at vss
XRdc2 n2 vss vss rppd w=0.5u l=19u $ mirror of XRdc1

.ends bank11

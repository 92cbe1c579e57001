.subckt bank45 n1 n2 n3 x1 x2 x3 gnd_rf g g_n vss

* Every switch source and MIM bottom plate returns through gnd_rf. A port named gnd is not
* possible, because ngspice merges any node called gnd with ground.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.
* The three nodes are alike. Node 2 sits on the bank's axis, and node 3 mirrors node 1.

* FIXED SHUNT
XCf1 n1 gnd_rf cap_cmim w=2.53u l=2.53u $ 10.0 fF, with the coils matches both states
XCf2 n2 gnd_rf cap_cmim w=2.53u l=2.53u $ mirror of XCf1
XCf3 n3 gnd_rf cap_cmim w=2.53u l=2.53u $ mirror of XCf1

* SWITCHED SHUNT
* All three switches are on in the phase state only, so the reference state holds no gate area.
XCs1 n1 x1 cap_cmim w=4.25u l=4.25u $ 27.8 fF, sets the 45-degree step
XCs2 n2 x2 cap_cmim w=4.25u l=4.25u $ mirror of XCs1
XCs3 n3 x3 cap_cmim w=4.25u l=4.25u $ mirror of XCs1
XCx1 x1 gnd_rf cap_cmim w=4.25u l=4.25u $ 27.8 fF, places the drain resonance below the band
XCx2 x2 gnd_rf cap_cmim w=4.25u l=4.25u $ mirror of XCx1
XCx3 x3 gnd_rf cap_cmim w=4.25u l=4.25u $ mirror of XCx1
XM1 x1 gate1 gnd_rf vss sg13_lv_nmos w=35u l=0.13u ng=14 $ 19 ohm on, 14 fingers of 2.5 um
XM2 x2 gate2 gnd_rf vss sg13_lv_nmos w=35u l=0.13u ng=14 $ mirror of XM1
XM3 x3 gate3 gnd_rf vss sg13_lv_nmos w=35u l=0.13u ng=14 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=17u $ 8.8 kohm, gate time constant about 0.49 ns
XR2 g gate2 vss rppd w=0.5u l=17u $ mirror of XR1
XR3 g gate3 vss rppd w=0.5u l=17u $ mirror of XR1

* DC RETURN
* Each node has its own resistor, so that nodes 1 and 3 stay mirror images.
XRdc1 n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1 at vss
XRdc2 n2 vss vss rppd w=0.5u l=19u $ same as XRdc1
XRdc3 n3 vss vss rppd w=0.5u l=19u $ mirror of XRdc1

.ends bank45

.subckt bank22 n1 n2 x1 x2 gnd_rf g g_n vss

* Every switch source and MIM bottom plate returns through gnd_rf. A port named gnd is not
* possible, because ngspice merges any node called gnd with ground.
* g_n is not used here. The pin is kept so that every bank has the same control ports.
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.

* FIXED SHUNT
XCf1 n1 gnd_rf cap_cmim w=1.75u l=1.75u $ 4.9 fF, with the coils matches both states
XCf2 n2 gnd_rf cap_cmim w=1.75u l=1.75u $ mirror of XCf1

* SWITCHED SHUNT
* Both switches are on in the phase state only, so the reference state holds no gate area.
XCs1 n1 x1 cap_cmim w=4.13u l=4.13u $ 26.2 fF, sets the 22.5-degree step
XCs2 n2 x2 cap_cmim w=4.13u l=4.13u $ mirror of XCs1
XCx1 x1 gnd_rf cap_cmim w=4.24u l=4.24u $ 27.6 fF, places the drain resonance below the band
XCx2 x2 gnd_rf cap_cmim w=4.24u l=4.24u $ mirror of XCx1
XM1 x1 gate1 gnd_rf vss sg13_lv_nmos w=40u l=0.13u ng=16 $ 16 ohm on, 16 fingers of 2.5 um
XM2 x2 gate2 gnd_rf vss sg13_lv_nmos w=40u l=0.13u ng=16 $ mirror of XM1
XR1 g gate1 vss rppd w=0.5u l=15u $ 7.7 kohm, gate time constant about 0.49 ns
XR2 g gate2 vss rppd w=0.5u l=15u $ mirror of XR1

* DC RETURN
* Each node has its own resistor, so that the two halves stay mirror images.
XRdc1 n1 vss vss rppd w=0.5u l=19u $ 9.8 kohm, holds n1 at vss
XRdc2 n2 vss vss rppd w=0.5u l=19u $ mirror of XRdc1

.ends bank22

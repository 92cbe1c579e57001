.subckt stage45 in out g g_n vss
Xbank n1 n2 n3 x1 x2 x3 gnd1 gnd2 gnd3 g g_n vss bank45

* T SECTIONS
* Three switched nodes share the step. With two, each node needs about 40 fF of switched
* capacitance, and the stage then can't hold -17 dB match over the band in both states.
XLo1 in j1 coil l=15.8p $ 6 ohm, set with the inner arms for match in both states
XLs1 j1 j2 coil l=137.4p $ 52 ohm, inner arms of the first two sections
XLs2 j2 j3 coil l=137.4p $ mirror of XLs1
XLo2 j3 out coil l=15.8p $ mirror of XLo1

* BANK WIRING
XLn1 j1 n1 coil l=7.3p $ 22 um, 2 um of plate in the bank and 20 um to the coils
XLn2 j2 n2 coil l=7.3p $ 22 um, 2 um of plate in the bank and 20 um to the coils
XLn3 j3 n3 coil l=7.3p $ 22 um, 2 um of plate in the bank and 20 um to the coils
XLg1 gnd1 vss coil l={10.6p*strap} $ 32 um, 12 um in the bank and 20 um to the ground frame
XLg2 gnd2 vss coil l={10.6p*strap} $ 32 um, 12 um in the bank and 20 um to the ground frame
XLg3 gnd3 vss coil l={10.6p*strap} $ 32 um, 12 um in the bank and 20 um to the ground frame

* DRAIN COILS
* Each coil, with the 23 um lead from its bank port folded in, resonates the off drain node
* (switch, XCx and the extracted wiring) above the band. The reference branches then move with the capacitor corner
* against the switch, so a low capacitor corner raises the step while a slow switch lowers it.
* The coils also hold x1 to x3 at vss.
XLx1 x1 vss coil l=220.0p
XLx2 x2 vss coil l=239.5p
XLx3 x3 vss coil l=220.0p

* LEAD WIRE LOADS
XPn1 n1 vss cparasitic c={(2+bank_load)*1e-15}
XPn2 n2 vss cparasitic c={(2+bank_load)*1e-15}
XPn3 n3 vss cparasitic c={(2+bank_load)*1e-15}
XPx1 x1 vss cparasitic c={(2+bank_load)*1e-15}
XPx2 x2 vss cparasitic c={(2+bank_load)*1e-15}
XPx3 x3 vss cparasitic c={(2+bank_load)*1e-15}

.ends stage45

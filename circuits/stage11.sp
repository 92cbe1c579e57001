.subckt stage11 in out g g_n vss
Xbank n1 n2 x1 x2 gnd1 gnd2 g g_n vss bank11

* T SECTIONS
XLo1 in j1 coil l=24.4p $ 9 ohm, set with the inner arms for match in both states
XLs j1 j2 coil l=116.7p $ 44 ohm, inner arms of both sections
XLo2 j2 out coil l=24.4p $ mirror of XLo1

* BANK WIRING
XLn1 j1 n1 coil l=7.3p $ 22 um, 2 um of plate in the bank and 20 um to the coils
XLn2 j2 n2 coil l=7.3p $ 22 um, 2 um of plate in the bank and 20 um to the coils
XLg1 gnd1 vss coil l={10.6p*strap} $ 32 um, 12 um in the bank and 20 um to the ground frame
XLg2 gnd2 vss coil l={10.6p*strap} $ 32 um, 12 um in the bank and 20 um to the ground frame

* DRAIN COILS
* Each coil, with the 23 um lead from its bank port folded in, resonates the off drain node
* (switch, XCx and the extracted wiring) near 62 GHz. Tuning above the band leaves the reference
* branch slightly inductive, so a low capacitor corner raises the step and offsets the slow switch.
* The coils also hold x1 and x2 at vss.
XLx1 x1 vss coil l=371.8p
XLx2 x2 vss coil l=371.8p

* LEAD WIRE LOADS
XPn1 n1 vss cparasitic c={(2+bank_load)*1e-15}
XPn2 n2 vss cparasitic c={(2+bank_load)*1e-15}
XPx1 x1 vss cparasitic c={(2+bank_load)*1e-15}
XPx2 x2 vss cparasitic c={(2+bank_load)*1e-15}

.ends stage11

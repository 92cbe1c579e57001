.subckt stage45 in out g g_n vss
Xbank n1 n2 n3 x1 x2 x3 gnd1 gnd2 gnd3 g g_n vss bank45

* T SECTIONS
* Three switched nodes share the step. With two, each node needs about 40 fF of switched
* capacitance, and the stage then can't hold -17 dB match over the band in both states.
XLo1 in j1 coil l=19.3p $ 7 ohm, set with the inner arms for match in both states
XLs1 j1 j2 coil l=129.7p $ 49 ohm, inner arms of the first two sections
XLs2 j2 j3 coil l=129.7p $ mirror of XLs1
XLo2 j3 out coil l=19.3p $ mirror of XLo1

* BANK WIRING
XLn1 j1 n1 coil l=6.6p $ 20 um lead to the bank
XLn2 j2 n2 coil l=6.6p $ 20 um lead to the bank
XLn3 j3 n3 coil l=6.6p $ 20 um lead to the bank
XLg1 gnd1 vss coil l={13p*strap} $ 40 um ground strap
XLg2 gnd2 vss coil l={13p*strap} $ 40 um ground strap
XLg3 gnd3 vss coil l={13p*strap} $ 40 um ground strap

* DRAIN COILS
* Each coil, with the 6.6 pH lead from its bank port folded in, resonates the off drain node
* (switch, XCx and wiring) above the band, near 70 GHz at the outer nodes (18 fF) and 64 GHz
* at the middle node (21 fF). The reference branches then move with the capacitor corner
* against the switch, so a low capacitor corner raises the step while a slow switch lowers it.
* The coils also hold x1 to x3 at vss.
XLx1 x1 vss coil l=283.3p
XLx2 x2 vss coil l=297.2p
XLx3 x3 vss coil l=283.3p

* LEAD WIRE LOADS
XPn1 n1 vss cparasitic c={(2+bank_load)*1e-15}
XPn2 n2 vss cparasitic c={(2+bank_load)*1e-15}
XPn3 n3 vss cparasitic c={(2+bank_load)*1e-15}
XPx1 x1 vss cparasitic c={(2+bank_load)*1e-15}
XPx2 x2 vss cparasitic c={(2+bank_load)*1e-15}
XPx3 x3 vss cparasitic c={(2+bank_load)*1e-15}

.ends stage45

.subckt stage11 in out g g_n vss
Xbank n1 n2 x1 x2 gnd1 gnd2 g g_n vss bank11

* T SECTIONS
XLo1 in j1 coil l=50p $ 19 ohm, kept short because every 10 pH here costs about 0.05 dB
XLs j1 j2 coil l=111.8p $ 42 ohm, inner arms of both sections
XLo2 j2 out coil l=50p $ mirror of XLo1

* BANK WIRING
XLn1 j1 n1 coil l=6.6p $ 20 um lead to the bank
XLn2 j2 n2 coil l=6.6p $ 20 um lead to the bank
XLg1 gnd1 vss coil l={13p*strap} $ 40 um ground strap
XLg2 gnd2 vss coil l={13p*strap} $ 40 um ground strap

* DRAIN COILS
* Each coil, with the 6.6 pH lead from its bank port folded in, resonates the off drain node
* (switch, XCx and wiring, about 14 fF) near 62 GHz. Tuning above the band leaves the reference
* branch slightly inductive, so a low capacitor corner raises the step and offsets the slow switch.
* The coils also hold x1 and x2 at vss.
XLx1 x1 vss coil l=481.3p
XLx2 x2 vss coil l=481.3p

* LEAD WIRE LOADS
XPn1 n1 vss cparasitic c={(2+bank_load)*1e-15}
XPn2 n2 vss cparasitic c={(2+bank_load)*1e-15}
XPx1 x1 vss cparasitic c={(2+bank_load)*1e-15}
XPx2 x2 vss cparasitic c={(2+bank_load)*1e-15}

.ends stage11

.subckt bank180 in out a1 a2 b1 b2 gnd1 gnd2 g g_n vss

* LOW-PASS SELECT
XMa1 in gate_a1 a1 vss sg13_lv_nmos l=0.13u w=57.6u ng=24 $ 15 um2 on for the pair, 2.4 um fingers
XMa2 out gate_a2 a2 vss sg13_lv_nmos l=0.13u w=57.6u ng=24
XRa1 gate_a1 g vss rppd w=0.5u l=10u $ 5.2 kohm
XRa2 gate_a2 g vss rppd w=0.5u l=10u

* HIGH-PASS SELECT
XMb1 in gate_b1 b1 vss sg13_lv_nmos l=0.13u w=57.6u ng=24 $ same as XMa1, so both states lose alike
XMb2 out gate_b2 b2 vss sg13_lv_nmos l=0.13u w=57.6u ng=24
XRb1 gate_b1 g_n vss rppd w=0.5u l=10u
XRb2 gate_b2 g_n vss rppd w=0.5u l=10u

* LOW-PASS SHUNT CAPACITORS
* MIM sides are whole multiples of 10 nm, because the generator draws an odd 5 nm step 5 nm larger.
* The bottom plates return through gnd1 and gnd2, whose strap inductance is part of the tuning.
* A single port named gnd is not possible, because ngspice merges any node called gnd with ground.
XCa1 a1 gnd1 cap_cmim w=4.02u l=4.02u $ 24.9 fF, the low-pass coil's own ends make up the rest
XCa2 a2 gnd2 cap_cmim w=4.02u l=4.02u $ mirror of XCa1

* HIGH-PASS SERIES CAPACITOR
XCb b1 b2 cap_cmim w=5.5u l=5.5u $ 46.3 fF

* LOW-PASS BIAS
* Nothing else ties the low-pass branch to ground while its switches are off.
* The resistor body capacitance is part of the tuning, so its length must not change alone.
XRbias1 a1 vss vss rppd w=0.5u l=20u $ 10 kohm
XRbias2 a2 vss vss rppd w=0.5u l=20u

.ends bank180

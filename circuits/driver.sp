.subckt driver b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g0_n g1_n g2_n g3_n g4_n vdd vss
* The switch gates hang behind rppd resistors and draw only tunnelling current. The
* inverters are inv_4 because an inv_1 at ss, 1.08 V and -40 C adds enough resistance
* to a line that carries 200 to 400 fF of gate to leave words moving after 4 ns.
X0n g0_n b0 vdd vss sg13g2_inv_4
X0 g0 g0_n vdd vss sg13g2_inv_4
X1n g1_n b1 vdd vss sg13g2_inv_4
X1 g1 g1_n vdd vss sg13g2_inv_4
X2n g2_n b2 vdd vss sg13g2_inv_4
X2 g2 g2_n vdd vss sg13g2_inv_4
X3n g3_n b3 vdd vss sg13g2_inv_4
X3 g3 g3_n vdd vss sg13g2_inv_4
X4n g4_n b4 vdd vss sg13g2_inv_4
X4 g4 g4_n vdd vss sg13g2_inv_4
.ends driver

* Written by tests/cases/make_cases.py
.subckt islaps rf_in rf_out b0 b1 b2 b3 b4 vdd vss
Xdriver b0 b4 g0 g4 g0_n g4_n vdd vss driver
Xstage180 rf_in mid g4 g4_n vss stage
Xstage11 mid rf_out g0 g0_n vss stage
.ends islaps

.subckt driver b0 b4 g0 g4 g0_n g4_n vdd vss
X0n g0_n b0 vdd vss sg13g2_inv_4
X0 g0 g0_n vdd vss sg13g2_inv_4
X4n g4_n b4 vdd vss sg13g2_inv_4
X4 g4 g4_n vdd vss sg13g2_inv_4
.ends driver

.subckt stage in out g g_n vss
Xlead in bank_in vss wire length={10*strap}
Xbank bank_in out a b g g_n vss bank
.ends stage

.subckt bank in out a b g g_n vss
XMa in gate_a a vss sg13_lv_nmos w=10u l=0.13u
XRa gate_a g vss rppd w=0.5u l=10u $ low-pass select
XMb in gate_b b vss sg13_lv_nmos w=10u
+ l=0.13u
XRb1 gate_b mid_b vss rppd w=0.5u l=5u
XRb2 mid_b g_n vss rppd w=0.5u l=5u
XRbias a vss vss rppd w=0.5u l=20u
.ends bank

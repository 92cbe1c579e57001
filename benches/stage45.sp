ISLAPS stage45 between 50 ohm ports
.include ../circuits/coil.sp
.include ../circuits/stage45.sp

.param state=0
.csparam Rbase=50
Xdut in out g g_n 0 stage45
Vg g 0 dc {state*vdd}
Vgn g_n 0 dc {(1-state)*vdd}
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Vout out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 15 57e9 64e9
wrs2p reference.s2p
alterparam state=1
reset
sp lin 15 57e9 64e9
wrs2p phase.s2p
.endc
.end

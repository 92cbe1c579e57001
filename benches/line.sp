ISLAPS line between 50 ohm ports, each length of the top level
.include ../circuits/coil.sp
.include ../circuits/line.sp

.param length=100
.csparam Rbase=50
Xdut in out 0 line length={length}
Vin in 0 dc 0 ac 1 portnum 1 z0 50
Vout out 0 dc 0 ac 1 portnum 2 z0 50

.control
* Every length of the top level, so that the model has each line's two-port.
foreach microns 50 86.1 67.1 133.6 83.1
  alterparam length = $microns
  reset
  sp lin 15 57e9 64e9
  set file = line_{$microns}.s2p
  wrs2p $file
end
.endc
.end

ISLAPS states, 32 words at the pins, S-parameters from 57 to 64 GHz
.include ../circuits/coil.sp
.include ../circuits/line.sp
.include ../circuits/stage180.sp
.include ../circuits/stage90.sp
.include ../circuits/stage45.sp
.include ../circuits/stage22.sp
.include ../circuits/stage11.sp
.include ../circuits/driver.sp
.include ../circuits/islaps.sp

.csparam Rbase=50
.csparam pin_high={vdd}

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}

* PIN BUFFERS
* The control block sets each word on these sources. The circuit is built once, since
* alterparam would need a reset, which builds it again for every word.
Vbuf vbuf 0 dc {vdd}
Xbuf0 b0 p0 vbuf 0 sg13g2_buf_1
Xbuf1 b1 p1 vbuf 0 sg13g2_buf_1
Xbuf2 b2 p2 vbuf 0 sg13g2_buf_1
Xbuf3 b3 p3 vbuf 0 sg13g2_buf_1
Xbuf4 b4 p4 vbuf 0 sg13g2_buf_1
Vp0 p0 0 dc 0
Vp1 p1 0 dc 0
Vp2 p2 0 dc 0
Vp3 p3 0 dc 0
Vp4 p4 0 dc 0

* PORTS
Vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vout rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let word = 0
while word < 32
  alter vp0 dc = pin_high * (floor(word / 1) - 2 * floor(word / 2))
  alter vp1 dc = pin_high * (floor(word / 2) - 2 * floor(word / 4))
  alter vp2 dc = pin_high * (floor(word / 4) - 2 * floor(word / 8))
  alter vp3 dc = pin_high * (floor(word / 8) - 2 * floor(word / 16))
  alter vp4 dc = pin_high * (floor(word / 16) - 2 * floor(word / 32))
  sp lin 15 57e9 64e9
  set file = state_{$&word}.s2p
  wrs2p $file
  let word = word + 1
end
.endc
.end

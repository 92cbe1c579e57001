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

.param word=0
.param bit0={floor(word/1)-2*floor(word/2)} bit1={floor(word/2)-2*floor(word/4)}
.param bit2={floor(word/4)-2*floor(word/8)} bit3={floor(word/8)-2*floor(word/16)}
.param bit4={floor(word/16)-2*floor(word/32)}
.csparam Rbase=50

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}

* PIN BUFFERS
Vbuf vbuf 0 dc {vdd}
Xbuf0 b0 p0 vbuf 0 sg13g2_buf_1
Xbuf1 b1 p1 vbuf 0 sg13g2_buf_1
Xbuf2 b2 p2 vbuf 0 sg13g2_buf_1
Xbuf3 b3 p3 vbuf 0 sg13g2_buf_1
Xbuf4 b4 p4 vbuf 0 sg13g2_buf_1
Vp0 p0 0 dc {vdd*bit0}
Vp1 p1 0 dc {vdd*bit1}
Vp2 p2 0 dc {vdd*bit2}
Vp3 p3 0 dc {vdd*bit3}
Vp4 p4 0 dc {vdd*bit4}

* PORTS
Vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vout rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let n = 0
while n < 32
  alterparam word = $&n
  reset
  sp lin 15 57e9 64e9
  set file = state_{$&n}.s2p
  wrs2p $file
  let n = n + 1
end
.endc
.end

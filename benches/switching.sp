ISLAPS switching, 60 GHz tone through words 0 1 2 4 8 16 31 0
.include ../circuits/coil.sp
.include ../circuits/line.sp
.include ../circuits/stage180.sp
.include ../circuits/stage90.sp
.include ../circuits/stage45.sp
.include ../circuits/stage22.sp
.include ../circuits/stage11.sp
.include ../circuits/driver.sp
.include ../circuits/islaps.sp

* The post step assumes 4 ns a word and this word order.
.param hold=4n edge=50p
.csparam pin_high={vdd}
* Gear at this step reads up to 2.4 degrees of integration error in a word's lag against the
* small-signal result, trapezoidal 0.6 degree, so trapezoidal integration is used.
.options method=trap

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}

* RF SOURCE AND LOAD
Vtone tone 0 dc 0 ac 1 sin(0 0.1 60e9)
Rsource tone rf_in 50
Rload rf_out 0 50

* PIN BUFFERS
* b_k is high in word 2^k (slot k+1) and in word 31 (slot 6). The transient starts
* from the pwl value at time 0, and op and ac take the dc value, which the control
* block sets word by word after the transient.
Vbuf vbuf 0 dc {vdd}
Xbuf0 b0 p0 vbuf 0 sg13g2_buf_1
Xbuf1 b1 p1 vbuf 0 sg13g2_buf_1
Xbuf2 b2 p2 vbuf 0 sg13g2_buf_1
Xbuf3 b3 p3 vbuf 0 sg13g2_buf_1
Xbuf4 b4 p4 vbuf 0 sg13g2_buf_1
Vp0 p0 0 dc 0 pwl(0 0 {1*hold} 0 {1*hold+edge} {vdd} {2*hold} {vdd} {2*hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0)
Vp1 p1 0 dc 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0)
Vp2 p2 0 dc 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd} {4*hold} {vdd} {4*hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0)
Vp3 p3 0 dc 0 pwl(0 0 {4*hold} 0 {4*hold+edge} {vdd} {5*hold} {vdd} {5*hold+edge} 0 {6*hold} 0 {6*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0)
Vp4 p4 0 dc 0 pwl(0 0 {5*hold} 0 {5*hold+edge} {vdd} {7*hold} {vdd} {7*hold+edge} 0)

.save v(rf_out)
.tran 0.25p 32n 0 0.5p

.control
run
linearize v(rf_out)
wrdata switching.txt v(rf_out)

* SETTLED PHASE OF EACH WORD
* Same word order as the pwl sources. The tone source has ac 1 at zero phase, so
* the phase of v(rf_out) is the transfer from the source.
echo "word phase_deg" > switching_ac.txt
foreach word 0 1 2 4 8 16 31 0
  alter vp0 dc = pin_high * (floor($word / 1) - 2 * floor($word / 2))
  alter vp1 dc = pin_high * (floor($word / 2) - 2 * floor($word / 4))
  alter vp2 dc = pin_high * (floor($word / 4) - 2 * floor($word / 8))
  alter vp3 dc = pin_high * (floor($word / 8) - 2 * floor($word / 16))
  alter vp4 dc = pin_high * (floor($word / 16) - 2 * floor($word / 32))
  ac lin 1 60e9 60e9
  let phase_deg = 180 / pi * ph(v(rf_out))
  echo "$word $&phase_deg" >> switching_ac.txt
end
.endc
.end

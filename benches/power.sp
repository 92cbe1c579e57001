ISLAPS static driver power, all 32 words in turn
.include ../circuits/coil.sp
.include ../circuits/line.sp
.include ../circuits/stage180.sp
.include ../circuits/stage90.sp
.include ../circuits/stage45.sp
.include ../circuits/stage22.sp
.include ../circuits/stage11.sp
.include ../circuits/driver.sp
.include ../circuits/islaps.sp

* Each word is held 16 ns, 31 gate time constants of the slowest gate (0.52 ns,
* bank90's shunt switches), so the gate charging current has died away to far
* below the tunnelling current when the average is taken.
.param hold=16n edge=50p
.csparam hold={hold}
.options method=gear

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}
Rin rf_in 0 50
Rout rf_out 0 50

* BINARY COUNT AT THE PINS
Vbuf vbuf 0 dc {vdd}
Xbuf0 b0 p0 vbuf 0 sg13g2_buf_1
Xbuf1 b1 p1 vbuf 0 sg13g2_buf_1
Xbuf2 b2 p2 vbuf 0 sg13g2_buf_1
Xbuf3 b3 p3 vbuf 0 sg13g2_buf_1
Xbuf4 b4 p4 vbuf 0 sg13g2_buf_1
Vp0 p0 0 pulse(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vp1 p1 0 pulse(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vp2 p2 0 pulse(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vp3 p3 0 pulse(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vp4 p4 0 pulse(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})

.save v(vdd) i(vdd)
.tran 10p 512n 0 100p

* AVERAGE OVER THE LAST 2 NS OF EACH WORD
.control
run
linearize v(vdd) vdd#branch
let step = time[1] - time[0]
let static_power_nw = 0
let static_power_word = 0
let least_power_nw = 1e9
let n = 0
while n < 32
  let last = floor((n + 1) * hold / step) - 1
  let first = last - floor(2e-9 / step)
  let word_power = -mean(vdd#branch[first,last]) * mean(v(vdd)[first,last]) * 1e9
  if word_power > static_power_nw
    let static_power_nw = word_power
    let static_power_word = n
  end
  if word_power < least_power_nw
    let least_power_nw = word_power
  end
  let n = n + 1
end
print static_power_nw static_power_word least_power_nw
.endc
.end

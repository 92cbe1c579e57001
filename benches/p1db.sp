ISLAPS input P1dB, 60 GHz tone at rising available power through one word
.include ../circuits/coil.sp
.include ../circuits/line.sp
.include ../circuits/stage180.sp
.include ../circuits/stage90.sp
.include ../circuits/stage45.sp
.include ../circuits/stage22.sp
.include ../circuits/stage11.sp
.include ../circuits/driver.sp
.include ../circuits/islaps.sp

* Word 0 compresses first at slow_hot, where the row is held (8.81 dBm against 8.96 for word 8).
* Word 8 compresses first at typ, slow_cold and fast_cold, by up to 0.19 dB, and words 16 and 31
* about 1 dB later at typ. The low-pass nodes of stage180 hang on 10 kohm bias resistors and are pumped
* negative with a time constant of about 0.5 ns, so every step above the reference is held 1.5 ns.
.param word=0 hold=1.5n reference_hold=0.6n
.param bit0={floor(word/1)-2*floor(word/2)} bit1={floor(word/2)-2*floor(word/4)}
.param bit2={floor(word/4)-2*floor(word/8)} bit3={floor(word/8)-2*floor(word/16)}
.param bit4={floor(word/16)-2*floor(word/32)}
.csparam word={word}
.csparam hold={hold}
.csparam reference_hold={reference_hold}
.options method=trap

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}

* RF SOURCE AND LOAD
* The amplitude is set by the control block for every power.
Vtone tone 0 dc 0 sin(0 0.1 60e9)
Rsource tone rf_in 50
Rload rf_out 0 50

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

* SWITCH TERMINALS
* Every drain and source of a bank switch, named at the stage level. The reduction reads the
* hierarchy for the switches that are off in the word and fails on any terminal missing here.
.save v(tone) v(rf_out)
.save v(xdut.xstage180.bank_in) v(xdut.xstage180.bank_out) v(xdut.xstage180.a1) v(xdut.xstage180.a2)
.save v(xdut.xstage180.b1) v(xdut.xstage180.b2)
.save v(xdut.xstage90.bank_in) v(xdut.xstage90.bank_out) v(xdut.xstage90.tap_in) v(xdut.xstage90.tap_out)
.save v(xdut.xstage90.gnd1) v(xdut.xstage90.gnd2)
.save v(xdut.xstage45.x1) v(xdut.xstage45.x2) v(xdut.xstage45.x3) v(xdut.xstage45.gnd_rf)
.save v(xdut.xstage22.x1) v(xdut.xstage22.x2) v(xdut.xstage22.gnd_rf)
.save v(xdut.xstage11.x1) v(xdut.xstage11.x2) v(xdut.xstage11.gnd_rf)

* POWER STEPS
* Available power in dBm, the small-signal reference first. Each step is a transient of its own
* from the operating point, at a 32nd of the period and the same maximum step. The waves are
* written at the simulator's own time points, because linear interpolation onto a grid of that
* step reads the tone about 0.02 dB low.
.control
set wr_singlescale
set wr_vecnames
let step = 1 / (32 * 60e9)
let length = reference_hold
let index = 0
set powers = ( -10 8 9.5 11 )
echo "word $&word" > p1db_powers.txt
echo powers $powers >> p1db_powers.txt
echo "index power_dbm amplitude_v hold_ns" >> p1db_powers.txt
foreach power $powers
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alter @vtone[sin] = [ 0 $&amplitude 60e9 ]
  tran $&step $&length 0 $&step
  wrdata p1db_{$&index}.txt all
  let hold_ns = length * 1e9
  echo "$&index $power $&amplitude $&hold_ns" >> p1db_powers.txt
  let index = index + 1
  let length = hold
end
.endc
.end

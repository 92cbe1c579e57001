ISLAPS switching, 60 GHz tone at the end of each of the words 0 1 2 4 8 16 31 0
.include ../circuits/coil.sp
.include ../circuits/line.sp
.include ../circuits/stage180.sp
.include ../circuits/stage90.sp
.include ../circuits/stage45.sp
.include ../circuits/stage22.sp
.include ../circuits/stage11.sp
.include ../circuits/driver.sp
.include ../circuits/islaps.sp

* The post step assumes 4 ns a word, a 0.4 ns tone window and this word order.
.param hold=4n edge=50p window=0.4n ramp=50p
.csparam pin_high={vdd} hold={hold} window={window} ramp={ramp}
* Gear at this step reads up to 2.4 degrees of integration error in a word's lag against the
* small-signal result, trapezoidal 0.6 degree, so trapezoidal integration is used.
.options method=trap

Xdut rf_in rf_out b0 b1 b2 b3 b4 vdd 0 islaps
Vdd vdd 0 dc {vdd}

* RF SOURCE AND LOAD
* The tone is on only in a window at the end of each hold, ramped over 50 ps at each end.
* Vsmall carries the small-signal source for the ac runs after the transient.
Vgate gate 0 pulse(0 1 {hold - window} {ramp} {ramp} {window - ramp} {hold})
Btone tone 0 v = 0.1 * v(gate) * sin(2 * pi * 60e9 * time)
Vsmall source tone dc 0 ac 1
Rsource source rf_in 50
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

* With no tmax given, ngspice holds the step to tstep (0.5 ps), or to a fiftieth of the run while
* nostepsizelimit is set, which the control block does between the tone windows.
.tran 0.5p 32n

.control
* SWITCH GATES
* The driver outputs and every switch gate behind its rppd resistor, named as in the bank schematics.
* A name that the banks lose stops the run with an error, since no vector is found.
set gates = ( v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) )
set gates = ( $gates v(xdut.g0_n) v(xdut.g1_n) v(xdut.g2_n) v(xdut.g3_n) v(xdut.g4_n) )
set gates = ( $gates v(xdut.xstage180.xbank.gate_a1) v(xdut.xstage180.xbank.gate_a2) )
set gates = ( $gates v(xdut.xstage180.xbank.gate_b1) v(xdut.xstage180.xbank.gate_b2) )
set gates = ( $gates v(xdut.xstage90.xbank.gate_bypass) v(xdut.xstage90.xbank.gate_shunt_in) v(xdut.xstage90.xbank.gate_shunt_out) )
set gates = ( $gates v(xdut.xstage45.xbank.gate1) v(xdut.xstage45.xbank.gate2) v(xdut.xstage45.xbank.gate3) )
set gates = ( $gates v(xdut.xstage22.xbank.gate1) v(xdut.xstage22.xbank.gate2) )
set gates = ( $gates v(xdut.xstage11.xbank.gate1) v(xdut.xstage11.xbank.gate2) )
save v(rf_out) $gates

* TONE WINDOWS
* ngspice reads nostepsizelimit again at every resume. Each stop is set 0.1 ps before a corner of
* the gate pulse, which is a breakpoint, so the run halts on that corner and not a free step later.
set nostepsizelimit
let start = hold - window - 0.1p
stop when time ge $&start
run
let slot = 1
while slot < 8
  delete all
  unset nostepsizelimit
  let free = slot * hold + ramp - 0.1p
  stop when time ge $&free
  resume
  delete all
  set nostepsizelimit
  let start = (slot + 1) * hold - window - 0.1p
  stop when time ge $&start
  resume
  let slot = slot + 1
end
unset nostepsizelimit
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata switching_gates.txt $gates
unset wr_vecnames
wrdata switching.txt v(rf_out)

* SETTLED STATE OF EACH WORD
* Same word order as the pwl sources. The gate voltages come from the operating point, and
* the phase from the small-signal source at zero phase, so it is the transfer from the source.
echo "word phase_deg" > switching_ac.txt
echo "word node volts" > switching_op.txt
foreach word 0 1 2 4 8 16 31 0
  alter vp0 dc = pin_high * (floor($word / 1) - 2 * floor($word / 2))
  alter vp1 dc = pin_high * (floor($word / 2) - 2 * floor($word / 4))
  alter vp2 dc = pin_high * (floor($word / 4) - 2 * floor($word / 8))
  alter vp3 dc = pin_high * (floor($word / 8) - 2 * floor($word / 16))
  alter vp4 dc = pin_high * (floor($word / 16) - 2 * floor($word / 32))
  op
  foreach node $gates
    let volts = $node
    echo "$word $node $&volts" >> switching_op.txt
  end
  ac lin 1 60e9 60e9
  let phase_deg = 180 / pi * ph(v(rf_out))
  echo "$word $&phase_deg" >> switching_ac.txt
end
.endc
.end

.subckt line a b vss length=100
.param lunit=0.33p cunit=0.133f
.param sections={floor(length/50+0.5)}
.param lsec={lunit*50} csec={cunit*50}
.if (sections == 1)
X1 a n1 coil l={lsec/2}
Xc1 n1 vss cparasitic c={csec}
X2 n1 b coil l={lsec/2}
.elseif (sections == 2)
X1 a n1 coil l={lsec/2}
Xc1 n1 vss cparasitic c={csec}
X2 n1 n2 coil l={lsec}
Xc2 n2 vss cparasitic c={csec}
X3 n2 b coil l={lsec/2}
.endif
.ends line

* LINE SECTION
* A T section of the 50 ohm line: TopMetal2, 17.4 um wide and 3 um thick, over the Metal1 plane,
* which runs under every line. Only 1.9 um of passivation lies above it, which the open microstrip
* formula leaves out: 0.286 pH/um and 0.114 fF/um. Q = 15 at 60 GHz and 27 C with TC1RSTM2
* (3800 ppm/K). coil_scale leaves the lines alone.
.subckt line_section a b vss length=50
.param lum={lstrip(17.4,9.77,3)} cum={cstrip(17.4,9.77,3,4.1,1)}
L1 a m1 {lum*length/2}
R1 m1 mid {2*3.14159265*60e9*lum*length/2/15} tc1=3.8e-3
Xc mid vss cparasitic c={cum*length}
L2 mid m2 {lum*length/2}
R2 m2 b {2*3.14159265*60e9*lum*length/2/15} tc1=3.8e-3
.ends line_section

* LINE
* Any length from 10 to 400 um, in as many equal sections as keep each under 50 um. Any other length
* takes a diode whose model does not exist, so ngspice stops with an error and the run fails. A
* missing subcircuit would not serve, because ngspice looks up every subcircuit of every branch
* before it evaluates the condition.
.subckt line a b vss length=100
.param sections={floor((length+49.999)/50)*(length>=10)*(length<=400)}
.param piece={length/max(sections,1)}
.if (sections == 1)
X1 a b vss line_section length={piece}
.elseif (sections == 2)
X1 a n1 vss line_section length={piece}
X2 n1 b vss line_section length={piece}
.elseif (sections == 3)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 b vss line_section length={piece}
.elseif (sections == 4)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 n3 vss line_section length={piece}
X4 n3 b vss line_section length={piece}
.elseif (sections == 5)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 n3 vss line_section length={piece}
X4 n3 n4 vss line_section length={piece}
X5 n4 b vss line_section length={piece}
.elseif (sections == 6)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 n3 vss line_section length={piece}
X4 n3 n4 vss line_section length={piece}
X5 n4 n5 vss line_section length={piece}
X6 n5 b vss line_section length={piece}
.elseif (sections == 7)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 n3 vss line_section length={piece}
X4 n3 n4 vss line_section length={piece}
X5 n4 n5 vss line_section length={piece}
X6 n5 n6 vss line_section length={piece}
X7 n6 b vss line_section length={piece}
.elseif (sections == 8)
X1 a n1 vss line_section length={piece}
X2 n1 n2 vss line_section length={piece}
X3 n2 n3 vss line_section length={piece}
X4 n3 n4 vss line_section length={piece}
X5 n4 n5 vss line_section length={piece}
X6 n5 n6 vss line_section length={piece}
X7 n6 n7 vss line_section length={piece}
X8 n7 b vss line_section length={piece}
.else
Dunbuildable a b line_length_is_not_from_10_to_400_um
.endif
.ends line
